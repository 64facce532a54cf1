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
