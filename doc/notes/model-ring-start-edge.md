# Runts at the start of the model's step runs

The model bench's step runs (model/ac_model_step.sv) reported MUX pulses shorter than 300 ps about 2 to 3 ns into the run: 183.2, 52.8 and 19.9 ps at N = 4, 5 and 6 at tt_27c_1v80, 109.4 and 48.2 ps at N = 5 and 6 at ss_125c_1v71 and 2.4 ps at N = 4 at ff_m40c_1v89. These are the runs of the model bench's Icarus part on the parameter files that `signoff sim signoff/annularclock.toml model --corner CORNER` wrote on 2026-12-23, with the model of commit f6eff31.

## Cause

The ring model starts itself with one LINE edge at 1 ps. But MUX also changes from X to 0 at time 0, and the stage block took that as an edge and scheduled a LINE rise of its own, at the stage bias of 0 V. Two edges then ran round the ring. Once the stage bias had followed VCTRL up, the second edge caught up with the first and made a runt. The runs from reset did not show it because VCTRL starts low there and the edges stayed apart until the first injection merged them.

## Fix

The stage block now ignores MUX until the starting edge has been given, so the ring holds one edge from the start. The step runs at every corner then gave no assertion (commit 112b02b), and the model's lock VCTRL and bandwidth did not change, because both are read long after the start.
