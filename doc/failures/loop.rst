Loop bench failures
===================

Divider stand-in counted half the ring
--------------------------------------

The first behavioural loop ran to the rail with every division counted wrong. The ring's
adc_bridge had separate low and high thresholds, so each edge passed through the unknown state,
and Verilog took both 0 to X and X to 1 as rising edges. The stand-in divider and the modulator
were clocked twice an edge. Every adc_bridge in the loop decks now has one threshold at half the
supply.

Stand-in divider stopped after two edges
----------------------------------------

The stand-in divider saw only two clock edges, both at the release of reset. d_cosim lists a
vector's bits from the most significant down, so the first net of ``[rstn ring]`` was bit 1 and
the ring drove the reset. The port lists of both logic models are now written from the most
significant bit down.

Two Icarus models in one run
----------------------------

A deck with the modulator and a separate stand-in divider, each under its own d_cosim, stopped
with a segmentation fault, because libvvp runs one simulation a process. The stand-in divider
now shares one Icarus model with the modulator (``mmd_logic`` in ``benches/behavioural``), so a
run always has exactly one.

Time reversal in the Icarus shim
--------------------------------

The first transistor loop stopped at 150 ps with "time reversal in Icarus Shim VPI". The
modulator model delayed p by its clock-to-output time in Verilog, so Icarus held an event ahead
of the analog time, and ngspice then rejected a time step and went back past it. Icarus can't
step back. The Verilog delay is now zero, and the 150 ps clock-to-output delay is an XSPICE
buffer on each bit, which the event simulator can roll back.

Start-up kick on vtune
----------------------

The first whole transistor loop started with vtune at 0.85 V, although its initial condition was
0.32 V, and the kick took about 150 ns to leave the filter. The TSPC dividers have no operating
point, so the run started with uic. Under uic every node without an initial condition starts at
zero, and so do the internal nodes of the BSIM-CMG devices, which an initial condition can't
reach. The first step then drew tens of amperes through the ring's header and coupled the kick
into vtune through its gate. A 10 GΩ shunt on every node (rshunt) gives the dividers' floating
nodes a path at dc, so the operating point now converges and the run starts from it without uic.
vtune now stays within 3 mV of its preset through the hold.

Operating point lost on the revised cells
-----------------------------------------

With the revised calref and vco the loop deck's operating point failed at tt. Gmin and source
stepping both stopped on singular matrices at the thermal nodes of the calref series switch and
the ring's stop device, and the transient operating point then gave up with a time step too small.
ss and ff converged. A shunt of 1 GΩ on every node in place of 10 GΩ lets tt converge in a few
seconds. It draws 0.35 nA from a node at V_M, which moves vc by microvolts over a run.

Detector deck at the cold corner
--------------------------------

The detector deck's operating point failed at ff (−40 °C) on the pump steering switches that
load pfd, whose drain and source are both tied to V_M. A shunt of 1 TΩ on every node gives their
internal drain nodes a path, and the deck now runs at every corner with the same figures at tt.

Co-simulation image under a folder with capitals
------------------------------------------------

A sign-off run from a clone at a path with a capital letter lost every loop row at every corner.
The settling probe ran to its stop time, but its divider never toggled, and the bench stopped with
"need two or more division edges". ngspice lowercases the strings of a ``.model`` line, so
``sim_args`` named the Icarus image under a folder that does not exist, Icarus could not open it,
and d_cosim ran with no ports (its log warns of mismatched input and output counts). The deck now
names the image ``logic.vvp`` from its own run folder, where ngspice runs, and the path above it no
longer matters.

Operating point lost at twice the wire load with the V_M diodes
---------------------------------------------------------------

In the wire-load run of commit a8fb929 (every local net at 0.30 fF) the loop bench at tt stopped on its
transistor deck's probe: "Transient op failed, timestep too small". The settling run and every other
corner had run, and the same deck ran at 0.15 fF. The calibration reference's new diode stacks, which
set V_M, start the operating point search from nodes that the solver had no guess for. The decks now
carry a ``.nodeset`` for those nodes (0.65 of the supply) and for the V_M and precharge taps (the
preset voltage). A scratch copy of the failed deck with those guesses reached its stop time.
