bias_current, attempt 1: trim level shifters as latches
=======================================================

Each static trim level shifter was a ratioed stage against an always-on 0.5/40 um PMOS load,
which draws about 1.2 uA from VDDC while its input is high, so the controller's bias grows with
the number of trim bits set: 302.0 uA at the codes 32/16 and 310.1 uA at 31/15 (single
``bias_current`` runs at tt on the tree of 4d98dd0).

We made each trim shifter a latch of two wide NMOS (6/0.6 um) against two long PMOS (0.5/2 um),
set from both sides through an inverter on DVDD, with the latch node as output and a 54 fF MIM on
it so that it powers up low (tree of 83ec3b8).

* ``blk_level_shift`` with bank B's eleven trim inputs high at VDDC 3.4 V: 0.82, 0.93 and
  0.67 uA at tt, ss_cold and ff_hot, against 14.3 and 16.3 uA at tt and ss_cold for the ratioed
  stage. The trim outputs stayed at or under 0.27 V while DVDD was missing.
* ``bias_current`` at tt: 299.74 uA at 32/16 and 299.76 uA at 31/15 (single runs).
* Four CI runs with it, at four simulator settings (pure trap, xmu 0.4, cshunt 10 aF, abstol
  1 nA; trees of 83ec3b8, 7f74a2b, 716b4e0 and 384fa04), each stopped one converter run with
  'timestep too small' at a current-comparator trip. Each CI run was stopped once its stop was
  found.

The change was taken out (tree of 32ff21c), because CI could not finish with it.
