# ref_lost needed a flop with both an asynchronous set and clear

The first ref_lost status bit was one flop, cleared by the reset and set by REFLOST, both asynchronously, so that the bit would show a stopped reference while REFB, the controller's only clock, was not running. Yosys's read_slang front end refused it ("multiple asynchronous loads unsupported"), and the logic bench stopped at synthesis.

ref_lost is now the AND of two flops. The REFLOST synchroniser's two flops are set asynchronously by REFLOST or by the reset and shift in zeros on REFB, and a second flop, cleared by the reset, notes the synchroniser's first release after reset. So ref_lost rises at once on REFLOST, reads 0 through reset and its release, and falls two REFB cycles after REFLOST has gone. locked and inj_en are cleared through their asynchronous clear by the same REFLOST-or-reset net. Their D input is low while the synchroniser is held, so their release at an arbitrary phase cannot leave them set.

The unit testbench checks ref_lost, locked and inj_en 3 ns after REFLOST rises with REFB stopped, again 200 ns later, and once REFB is back.
