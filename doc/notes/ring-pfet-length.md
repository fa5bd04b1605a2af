# PMOS above minimum length in the ring

The first cut of ac_ring used pfet_01v8 for the stage PMOS sources (0.3 µm) and for the branch diode and band legs (1 µm). In the combined SKY130 models that device carries almost no current once it is longer than 0.15 µm. At a source-gate voltage of 1 V, a 2 µm wide device gives 38 µA at 0.15 µm but 2.3 µA at 0.35 µm, and at the ff corner it gives less than at tt. The branch diode needed 1.4 V of gate drive, the PMOS sources barely conducted, and the ring ran at 125 MHz in band 0.

Every PMOS that is longer than minimum in the ring is now pfet_01v8_lvt, which behaves normally across the corners. The stage sources are 0.5 µm long and the branch diode and legs are 1 µm long. The switches, the mux and the regenerator keep pfet_01v8 at 0.15 µm.
