startup_drift, attempt 1: faster voltage loop
=============================================

At the end of the start-up run at tt, VOUT swung by about 30 mV with a period near 8 us
(17.1 mV of drift), which pointed at the slow voltage loop. We changed the loop as in the second
vloop_ring attempt (rppd zero resistor, gm Rz of 8, zero near 3.7 kHz) and lifted zero current
to 50 mV on both comparator inputs (second vout_10ma attempt).

Result (the start-up deck of ``signoff sim signoff/boost.toml startup --corner tt --at vdd=1.6
--at iload=0.01``, run as one 105 us transient without the 5 us chunks, with XCP at 0.6 pF,
figures from the project's start-up measurement): settled in 75.0 us, VOUT peak 3.335 V,
inductor peak 0.48 A, largest duty 0.78, and 5.58 mV of drift over the last 10 cycles. The swing
is gone, and what is left is the slow approach through the zero (about 44 us).

The chunked run stopped at 55.0 us at a chunk boundary and started over (design notes). At
ss_cold the chunked deck stopped at 80.0 us the same way, with VOUT at 3.07 V and rising about
26 mV/us. At ff_hot (1.6 V) the deck without chunks stopped with 'timestep too small' at 85.2 us
with VOUT at 3.24 V, inside the band since about 80 us.
