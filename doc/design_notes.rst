Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Block entries come from
the block testbenches in ``benches/blocks``; converter entries from the converter testbenches.

Sense path
----------

- The first operating point railed. The PMOS cascodes were starved and the sinks ignored the trim
  current. Wider cascodes and resized sinks fixed it.
- The 0.15 V off-time bias came out at 0.07 V because its resistor sat under a mirror source. It
  was moved under the PMOS-fed 5 uA chain.
- Loop phase margin was 53 degrees. Smaller mirror and folding-cascode devices brought it over 55.
- DC gain was 78 dB with the mirror top PMOS in triode. A larger drop on the cascode-bias resistor
  fixed it at tt. At ff_hot the gain is still 78.6 dB (target 85 dB), because the hv NMOS sinks
  have about 2 uS of output conductance when hot. The loop gain stays at 68 dB, about 0.04 % of
  gain error. A regulated cascode is the planned fix.
- ff_hot gain fell to 62 dB because the rhigh bias resistors (-2300 ppm/K) let the folding node
  drop to 0.23 V. They are rppd now.
- A gate clamp meant to speed recovery cut the ff_hot gain to 70 dB and did not move the recovery
  time, so it was removed.
- The offset trim step was 0.64 mV with a 1.47 mV carry at bit 5, and the gain trim was
  asymmetric. Both DACs were rebuilt from unit devices.
- sense_trim stopped with 'timestep too small' 1 ns into the switch turn-on at one corner or
  another. Removing or resizing the switch fingers inside the sense core moved the failure, so it
  is numerical. Loosening abstol to 1 nA and chgtol to 1 fC removes it (see the simulator
  settings below).

Power stage, timing and selector
--------------------------------

- The PMOS switch at 8 mm gave 0.87 Ohm. It is 26 mm now (0.23 to 0.26 Ohm).
- ls_driver had five inversions, so GN came out inverted. It has four.
- The dead time at turn-off was 14.9 ns because the GN detector's weak PMOS was slow. A stronger
  detector with a buffer gave 2.7 ns at turn-on, so long-L delay inverters were added (4.4 to
  6.8 ns now).
- SETP varied from 34 to 76 ns over corners with an rhigh delay resistor. It is rppd now.
- ENH switched on only above DVDD 0.97 V at ss_cold. The input NMOS was widened to 6 um and the
  latch PMOS lengthened to 2 um, giving 0.89 V.
- VOUT_HIGH had the wrong polarity (an even number of inverters). It has three.
- The selector comparator was about 0.5 us late. A smaller mirror and more bias fixed it.
- The level-shifter bank was 160 of the 481 devices of the converter and set a third of its
  simulation time. The eleven trim inputs never change in operation, so they now use a ratioed
  static shifter of four devices against a 0.5/40 um PMOS load, which draws about 0.5 uA while
  its bit is high.

Control loop
------------

- The bias current spread from 3.4 to 24 uA over corners with rhigh, which has a strong
  temperature coefficient. rppd with wide devices at L = 4 um in moderate inversion gives 7.6 to
  14.6 uA.
- The bias output moved 12 to 15 % over VDDC with L = 2 um. At L = 4 um it moves 5 to 8 %.
- gm was 7.3 uS with the input pair at W/L of 0.5. It is 1 now (9.6 to 11.8 uS).
- The soft-start slope was 8 mV/us. A shorter current-source PMOS gives 13.8 to 16.2 mV/us.
- The fast-sink threshold fell to 0.5 % after the output NMOS was widened. The replica ratio went
  from 1.125 to 1.2.
- The first ramp buffer had no headroom at VDDC 1.6 V, and a second one with a PMOS output could
  not turn off. A one-stage follower with the ramp current fed forward into its output works.
- The degenerated ramp device went into triode at low VCMD (0.03 V/us at VC 0.3 V). It has its
  own branch, mirrored into an NMOS sink on VCMD.
- The ramp capacitor did not reset at VDDC 1.6 V and ss_cold, because an NMOS alone cannot pass
  0.9 V there. It is a transmission gate now.

Converter testbenches
---------------------

- The operating point of the whole converter does not converge: gmin and source stepping both
  fail and ngspice falls back to a transient operating point, which drops every ``.ic``. The
  steady-state run then started with VOUT at 0.7 V and VC at 0 V. Removing the selector from the
  netlist made the operating point converge. The converter testbenches now skip the operating
  point (``uic``) and start from all sources at 0 V, with initial conditions only on nodes that
  sit on capacitors in unpowered blocks (VC, the compensation node, the soft-start node), and the
  output capacitor is precharged by a testbench switch that opens before the measurement.
- A first precharge ramped the bench source to 3.3 V in 0.5 us and pulled 8 A through the
  output capacitor. The ramp is 2 us long through 0.1 Ohm, released at 4 us.
- After EN the soft-start presets to FB. With EN rising while VOUT was still precharging, the
  soft-start sat at the low FB and the error amplifier pulled VC to 0 V. DVDD and EN now rise in
  0.1 us, before VDDC, so the EN-low reset never acts, and the soft-start node starts above VREF.
- An ``.ic`` on VC and on the compensation node did not hold, because a cap_cmim has 55 mOhm in
  series with its plate. With ``uic`` the inner plate node starts at 0 V and empties the node.
  The testbenches set the inner node (``xcc.1``) too.
- Even from a consistent start, runs stopped with 'timestep too small' at ordinary edges (the PWM
  latch, the set pulse, the body-diode edge of LX), each time at another node and another time
  when anything changed by a few percent. Every sg13_hv device carries five inner PSP nodes tied
  through near-zero resistances, so a voltage tolerance of 1 uV on them can hardly be met.
  vntol = 1 mV with reltol = 1e-3, abstol = 10 nA, chgtol = 1 fC, first-order gear and a 0.5 ns
  step limit carried a 2.0 V, 50 mA run to 12 us; a 0.25 ns step limit carried it through 34 us.
  The converter testbenches use these settings; the block testbenches keep reltol = 1e-4 with
  vntol = 3 uV, which let all 24 sense_trim samples finish. Runs at other corners and loads still
  stop part way (pending list).
- With vntol = 3 uV added to the block settings, the 2.0 V, 50 mA steady run at tt stopped at
  29.6 us instead of finishing its 34 us. That run is now 29 us long and ends before the stop;
  its last ten cycles give the regulation_typ figure. This works round the simulator, not the
  circuit, and holds only while nothing in the run changes.
- The start-up run at tt (1.6 V, 10 mA) climbed at 20 mV/us under the low clamp, but the
  soft-start kept rising at its own rate, so once VOUT_HIGH rose VC went straight to the high
  clamp. The inductor then sat near 0.8 A, close to the 0.82 A where the cell delivers its most
  power through the 0.98 Ohm loss, and VOUT rose at only 10 mV/us. The fix, still to be made, is
  to hold the soft-start at FB while the low clamp acts.
