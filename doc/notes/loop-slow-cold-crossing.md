# Loop bench at the slow and cold crossing

The loop bench was run once outside CI at the slow and cold crossing (ss, −40 °C, 1.71 V, resistors and capacitors low), on commit 4c5e213, with `signoff sim signoff/crossings/crossings.toml loop --corner ss_m40c_1v71_rclow`. signoff/crossings/crossings.toml adds that corner to the signoff configuration and is not run by CI.

The model's tuning decks finished in two minutes, and the band search at N = 8 chose band 6 (a reference period of 9.41 ns against eight ring periods, so the ring runs at about 880 MHz at V_preset). Then the injection deck (the loaded ring with the divider, injected at V_preset) ran for more than 30 CPU minutes without finishing, against about a minute at the signoff corners, and it was stopped there. The loop itself was not reached, so this run shows neither a band at N = 8 on transistors nor a lock. The crossing stays open in signoff/pending (corner_crossings) until the injection deck is understood there. Its log holds only the kit's warnings of a negative Eta0 at this temperature, so the next step is a run of that deck alone with its time steps printed.
