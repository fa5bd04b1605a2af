# Offset calibration walked the loop out of lock

With a detector offset of −80 ps in the closed-loop testbench, beyond the trim range, the calibration stepped TRIM up to code 31 as intended. In the first typical parameter set code 31 puts the loop's static offset at −50.9 ps, just past the PFD's 50 ps lock window. WIDE was then set every cycle, lock was lost, and the sequence restarted. The first version kept the code in use across the restart, so the loop relocked at code 31, the calibration started again from there and lost lock again, and the loop would have cycled like this for good without ever reporting trim_fail.

Two changes fix it. The trim register now holds a preset apart from the code in use, and every restart goes back to the preset, so each calibration starts from the preset code. A loss of lock while a calibration is running sets trim_fail and blocks further calibrations until the trim register is written, so the loop relocks on its preset and stays there with trim_fail set and trim_done clear.

A trim range within the ±30 ps of the architecture keeps the loop inside the lock window at both end codes, so in that case the calibration stops at the end code with trim_fail set and lock held. The case trim_beyond_low of the logic bench accepts either outcome and prints trim_beyond_low_lost_lock when the loop lost lock. The unit testbench forces four misses during a calibration and checks the preset code, trim_fail and the relock.
