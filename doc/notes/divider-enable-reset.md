# REFLOST raised before injection at the slow corner

In the first run of the new divider bench at ss_125c_1v71, REFLOST rose 6 ns into the run, before INJ_EN had risen, and no arming followed. The retimed enable ENR came out of the operating point high. Its flop only changes on the LINE fall after a wrap, so for the first count cycle the watchdog and the loss flops, which ENR clears, were live while the ring and DIV were still starting up. On the chip the controller holds INJ_EN low through the bias settling and the band search, so ENR would be cleared long before, but nothing in the divider forced it.

ENR's flop is now cleared by INJ_EN itself, so the loss and hold logic is in a defined state whenever injection is off. Only the rise of INJ_EN is retimed. REFLOST therefore clears as soon as INJ_EN falls. ARM is still registered on the ring clock, so an early fall of ENR cannot cut an armed SEL short or start one at the wrong time.
