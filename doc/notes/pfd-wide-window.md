# WIDE window

A pulse-width discriminator (UP AND UP delayed by a replica of the reset RC) gave a window that moved from about 40 ps at ff_m40c_1v89 to more than 100 ps at ss_125c_1v71, because the replica could not follow the loop's gates and RC together.

WIDE is now taken by sampling. A latch is open until both flops are set, and it samples whether either flop was set more than one inverter and a NAND earlier. The window then depends only on the difference of two short gate paths, which gives about 50 ps at tt, 40 ps at ff and 70 ps at ss.
