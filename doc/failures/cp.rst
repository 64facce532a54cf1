Pump and bias design failures
=============================

These notes cover the failures met while designing bias, cp and calref. The first six come from the first cut at the typical corner, the rest from the second cut, whose design is described in the pump and calibration reference manual page.

Start-up sense current
----------------------

Symptom
   The bias drew 29 uA where 20 uA was expected, and the start-up sense node sat at 0.40 V with the loop running.

Cause
   The sense pull-up was a stack of three single-fin PMOS devices with the gate at 0 V. Even three high it carried about 10 uA against the sense NMOS.

Fix
   The pull-up is a 700 kOhm resistor behind a PMOS enable switch. It draws under 1 uA while nb holds the sense node low, and the sense node still charges in about 1 ns when nb is low.

Source and sink drift over the window
-------------------------------------

Symptom
   Two-high NMOS and PMOS mirrors of 4 fins, copied at 10 uA, gave sink and source currents 7.4 % apart at 0.20 V and 6.3 % apart the other way at 0.45 V.

Cause
   The 21 nm channel has a low output resistance, and the two devices see opposite changes of drain voltage as the output moves.

Fix
   The source gate pg is set by a replica amplifier, which holds a quarter-size source and sink replica at the output voltage. The mismatch is now under 0.8 % over 0.20 to 0.45 V at every code.

Level compression at high codes
-------------------------------

Symptom
   With the ideal fin weights the levels fell from 3.7 % low at code 0 to 10.1 % low at code 15, a spread of 6.4 %.

Cause
   The sink steering switch dropped about 50 mV at 40 uA, so the output stack saw less drain voltage than its diode, and the diode and fine-stage voltages rose with the current.

Fix
   The steering and segment switches were doubled, the nr diode got its own always-on copy of the sink switch, the diode was made larger, and the coarse weights were raised by about 2 % (11, 6, 9 and 14 fins). The bias resistor was then set to 6.2 kOhm for the absolute level. The levels are now within -2.0 % and +0.9 % of nominal at 0.325 V.

Unit current over corners
-------------------------

Symptom
   I_unit times R is 56.8 mV at tt, 75.0 mV at ss (+32 %) and 46.2 mV at ff (-19 %).

Cause
   The beta multiplier runs in moderate inversion, so its gate-source difference is close to PTAT, and the corners pair 125 C with ss and -40 C with ff.

Fix
   Not made yet. A share of current set by a gate-source voltage across a second resistor of the same kind will be added to cancel the temperature slope.

Timestep failure in the calref testbench
----------------------------------------

Symptom
   ngspice stopped with "Timestep too small" about 33 ps after each 15 ps edge on cal or sel, with an exit code of 0.

Cause
   With a step limit of 50 ps or more the solver steps across the end of the edge into the switching of the tap and series switches and cannot recover.

Fix
   The testbench limits the step to 10 ps. It runs only 130 ns, and the 5 us precharge check is made in a separate run with slower edges.

CPU time in the testbenches
---------------------------

Symptom
   Shell commands that read the process time printed nothing or garbled numbers.

Cause
   The ngspice front end expands every dollar sign as its own variable, strips single quotes, takes a greater-than sign as its own redirection and mangles backslashes, and this build keeps no CPU-time vector.

Fix
   The testbenches read /proc through cut, xargs and numfmt, which need none of those characters. The line must not be edited to use them.

Sink against source and I_cal under mismatch
--------------------------------------------

Symptom
   With 10 mV offsets on every device, the first cut gave sink against source of −52.9 % and I_cal against the pump of −37.6 to +33.5 % over 16 seeds at tt.

Cause
   Every level passed three mirror stages running close to weak inversion, where 10 mV moves a copy by 10 to 20 %. The source copied a quarter-size replica, and I_cal came from a separate copy of the unit current that shared no device with the pump.

Fix
   The sink is a regulated current, the reference voltage times the conductance of a switched resistor tree, so no device sets a level. The source is balanced against the sink at the dummy node by the amplifier that holds the dummy at vtune, so no replica is needed. While cal is high the same sink and source are steered through R_d, so I_cal is the pump's own current at code 7. The worst of 16 seeds at tt is now within 2.5 % on both figures.

Offset of a one-stage sink amplifier follows the code
-----------------------------------------------------

Symptom
   With a five-device sink amplifier the level steps fell from 10.5 % at low codes to 10.0 % at code 15, and the levels moved by 4 % when the bias current changed.

Cause
   The amplifier's output is the pass device's gate, which rises by 60 mV from code 0 to code 15. The load mirror then runs at unequal drain voltages, and the systematic offset of about 7 mV changed with the code and with the tail current.

Fix
   A second stage sized at the load's density and degeneration drives the gate, so the first stage's output sits at the diode voltage. The offset is now under 1.5 mV at tt and the levels no longer depend on the bias.

Leakage of the tree switches at 125 °C
--------------------------------------

Symptom
   With switches four times wider, the level steps at ss fell to 9.6 % at low codes and the fast-hot-low crossing was worse.

Cause
   An nmos_lvt fin leaks 1.4 nA at ss and 3.2 nA at ff at 125 °C with 0.11 V across it. Hundreds of off fins add up to 3 µA, which matters against 17 µA at code 0.

Fix
   Switch fins were cut to half the first sizing, where on-resistance and leakage errors balance, and the tree resistors were trimmed 3 to 4 % for the on-resistance at tt. Every step then lay within 10.57 to 11.24 % at tt, ss, ff and both crossings.

Absolute level spread with mismatch
-----------------------------------

Symptom
   Over 16 seeds the level at code 0 spread from 12.7 to 27.4 µA, and at the worst seed the sink lost regulation at 0.20 V.

Cause
   The sink amplifier had one device a side and an undegenerated load, for an input offset of about 25 mV against a 0.112 V reference.

Fix
   Four split input devices a side and loads degenerated by 10 kΩ bring the spread down (see the matching table of the pump manual page). The ratios do not depend on this offset, because it is common to every code and to I_cal.

Drift of the dummy node while both switches are out
---------------------------------------------------

Symptom
   The first testbench read sink against source at −4.7 % at code 0 and 0.45 V, although the seeds spread only ±1.3 % around it.

Cause
   With both up and dn high for 5 ns the dummy node carries no current. Leakage and switch charge moved it by 2.5 mV on 0.1 pF, and the balance amplifier moved pg after it.

Fix
   The dummy carries 1 pF and the amplifier's zero resistor is 10 kΩ, so the dummy holds through the window. In lock the one-sided time is tens of picoseconds.

Shared tree switches compress the upper codes
---------------------------------------------

Symptom
   At the crossing of ss devices with low passives the steps fell to 10.29 % at code 15, and the ratio error against I_cal reached −3.3 % without offsets.

Cause
   In the nested tree the switch of bit 3 carried the current of all eight branches behind it. Its drop grew with the lower bits, and at 125 °C on ss devices with resistors 20 % low it reached 4 % of ``vs``.

Fix
   Every branch has its own series switches, sized to 3 % of the branch, and the base has an always-on switch of the same share. A change of switch resistance now scales every branch alike.

Sink amplifier without gain at ss
---------------------------------

Symptom
   At ss the steps were all about 10.72 %, and ``vs`` fell by 3 % from code 0 to code 15.

Cause
   The PMOS input pair had 62 mV across it at ss and ran in triode, so the first stage had a gain near 1. The pass device's gate moves by 55 mV over the codes, and that reached ``vs`` through the low loop gain.

Fix
   The input devices are one fin each, the load 16 fins, and the second stage's load is two high. The input pair now has 115 mV at ss, ``vs`` moves by under 1 mV over the codes, and every step lies within 10.72 to 11.00 % at tt, ss, ff and the four crossings.

Source current read with the wrong sign
---------------------------------------

Symptom
   A matching deck that reads the source alone while DN is held gave the source above the sink at seed 5, code 0 and 0.20 V at tt, where ``benches/pump.sp`` gave it 0.175 µA below.

Cause
   ``benches/pump.sp`` takes the source as the sink plus the net current with both branches steered out, and it took the net current as the negative of ``i(vout)``. With both out, ``vout`` takes in the source and gives out the sink, so ``i(vout)`` is already the source less the sink. The deck reported twice the sink less the source, which reversed the sign of every mismatch and moved the mean pump current by the mismatch. The blocks bench's fits and the crossings table carried it.

Fix
   The net current is ``i(vout)`` itself. At tt, code 0 and 0.20 V the deck now gives 14.63 µA source against 14.52 µA sink (−0.78 %), where it gave 14.41 µA before. The blocks bench, the crossings and the trim constant were run again on the fixed deck (bandwidth failure note).

Sink amplifier out of headroom at the lower reference
-----------------------------------------------------

Symptom
   With the levels lowered to 0.565 of the earlier ones by taking ``vref`` from 0.117·VDD to 0.066·VDD (Rrt
   186.8 kΩ, Rrb 13.2 kΩ, commit b783290), ``benches/pump.sp`` without offsets gave steps of 9.94 to 10.31 % at
   ss, I_cal against its design ratio +9.47 % (code 0, 0.45 V) and sink against source −6.24 % (code 0,
   0.20 V). At tt the steps were 10.84 to 10.86 %, against 10.97 % before.

Cause
   ``vs`` and the amplifier's nodes followed ``vref`` down by 38 mV. At ss the input pair had 69 mV across it,
   and the pass device (384 fins at 7.4 µA) needed 87 mV of gate drive, so ``ng`` fell to 0.136 V and the
   second stage's input device left saturation. The loop gain collapsed, and ``vs`` sat 11 % above ``vref`` at
   code 0 and 1 % above at code 15 (operating point at ss), which compressed the levels towards code 0. At tt
   ``vs`` fell by 2 % from code 0 to code 15.

Fix
   ``vref`` is back at 0.117·VDD and every resistor of the level tree is 1.77 times larger, so the levels keep
   their placement (8.21 µA at code 0 at tt). The tree switches and the pass device (216 fins) were cut to the
   fin density that they had at the earlier levels, and each branch resistor was set to 1.77 times its ideal
   value less its switch's resistance, so ``ng``, the switch shares and the leakage share of every level are
   those of the earlier pump. The steps are now 10.95 to 10.98 % at tt and 10.66 to 10.79 % at ss, and I_cal
   against its design ratio is within 3.5 % at ss.

Balance loop slow at the lowest level
-------------------------------------

Symptom
   On the present levels ``benches/pump.sp`` reads the source 10.1 % above the sink at slow-cold and 6.6 %
   at ss, both at code 0 and 0.20 V, and I_cal against its design ratio +5.37 % at slow-cold, without
   offsets. The matching bench, which starts from a settled operating point, gives 3.99 % at ss.

Cause
   Most likely the balance loop's settling. At slow-cold, code 0 and 0.20 V, ``pg`` still moves by 11 mV in
   the last 100 ns before the deck steers both currents out, 200 ns after the code and output step, and the
   dummy sits 6 mV above ``out``. The source's transconductance falls with the level, and the loop's
   crossover with it. Not isolated further.

Fix
   Not made yet. A faster balance loop at code 0 (more tail current or a smaller ``Cpg``) or a longer wait
   in the deck, with the loop's settling checked in the loop deck, would be the next attempts.

Charge of a pulse pair at zero phase error
------------------------------------------

Symptom
   With the reference and divider edges together the pump delivers a net charge into the held output
   of −0.68 fC at tt, code 0 and 0.20 V (−83 ps at the pump level) and −2.8 fC at ss (−420 ps), although
   the up and dn pulses at the output switch gates differ by under 3 ps (matching bench, nominal run).
   The source delivers the larger share. At code 15 it stays within −37 to +6 ps.

Cause
   Most likely the voltages of ``sk`` and ``sr`` change when the output switches take over from the
   dummies, and their capacitance is charged from ``out``. At tt, code 0 and 0.20 V the dummy sits
   35 mV above ``out`` and ``sk`` 34 mV above it, and ``sk`` falls to ``out`` while the sink switch
   conducts. At 0.45 V the dummy is within 6 mV of ``out``, but ``sk`` falls by 7 to 17 mV, since the
   output switch's gate is only 0.25 V above ``out`` (scratch copy of the matching deck, tt nominal,
   with the 1 GΩ shunt). The balance amplifier's offset at the low end of the window is not isolated
   further.

   At ss the dummy sits 80 mV above ``out`` at code 0 and 0.20 V, 19 mV at code 7 and 0.28 V (the loop
   bench's lock point) and 4 mV at code 15 and 0.45 V, against 6 mV at tt, code 7 and 0.30 V (scratch
   copy of the matching deck on commit a69fc5b, nominal, ``v(xcp.dummy) - v(vc)`` at the operating
   point). The balance amplifier's two complementary pairs each have a gain of a few from their mirror
   loads, so the amplifier can hold the currents equal only with an input error that grows as ``pg``
   moves away from the mirrors' own level.

Fix
   Not made. An amplifier with more gain (a second stage, or stacked devices for output resistance) is
   the next attempt, with the balance loop's stability checked again. What the charge costs was measured:
   the reference spur stays at −82.4 dBc at ss (Reference spur page), but the loop deck at ss settles
   44 ps late and the model, before it carried the charge, differed from the transistors by 21.4 % of
   the step against the 20 % row. The model now takes the charge of a pulse pair at zero lag, measured
   at the loop's preset (Model page).

Two-stage balance amplifier against the pump decks
--------------------------------------------------

Symptom
   The charge of a pulse pair at zero lag follows the dummy's distance from ``out`` at about 40 aC/mV
   (schematic, scratch copy of ``benches/pump_match.sp`` printing ``v(xcp.dummy) - v(vc)``, ``sk`` and
   ``sr`` at idle, on commit efe2ded with the candidate cells below). At ss, code 7 and 0.28 V the
   present cell leaves the dummy 19.8 mV above ``out`` and −0.68 fC (−49.7 ps) on the held output.

Cause
   The one-stage amplifier's gain of a few (see the section above). Its threshold offsets add a second,
   random part of the same size.

Attempts
   All on the schematic, nominal unless a seed is named, with scratch decks in a folder outside the
   project and the cells of commit efe2ded otherwise.

   1. A second stage: ``x1`` from the two pairs into an NMOS common source on ``pg`` with a 2-fin PMOS
      load on ``pb``, the pairs' inputs swapped for the sign, ``Rz`` and ``Cpg`` kept. A 10 mV step of
      ``out`` with the pump idle (scratch step deck) left the dummy within −3.7 to +3.4 mV of ``out``
      at codes 0, 7 and 15 and 0.20, 0.30 and 0.45 V at tt, ss and ff, against 80 mV at ss before.
   2. Inputs split into two 1-fin devices each, tails of 2 fins, and an NMOS on ``nb`` below the second
      stage to limit its pull-down: the dummy within 1.3 mV of ``out`` at 0.30 V and within 9 mV at the
      ends. Over seeds 1 to 7 at ss, code 0 and 0.20 V the dummy sat up to 45 mV off ``out`` (seed 6),
      where the two devices of the PMOS pair's mirror differ by 33 mV. In weak inversion the mirror's
      offset counts as much as the input pair's.
   3. Both mirrors degenerated by 20 to 80 kΩ: the seed spread fell to a third, but the NMOS pair's
      mirror lost its headroom and the dummy sat 23 to 110 mV off ``out`` at 0.45 V. Degenerating the
      PMOS pair's mirror alone by 20 kΩ kept the dummy within 6 mV at every corner and halved the
      spread. Over seeds 1 to 16 at ss, code 7 and 0.28 V the static offset of the pulse pair then
      spans −47 to +74 ps (seed 6), against −43 to +120 ps without the degeneration and 10.5 ps
      nominal. The residual σ is still about 10 mV at the dummy.
   4. The same amplifier fails one of the two pump decks in every sizing tried. With a 2-fin second
      stage, ``Rz`` 1 kΩ and ``Cpg`` 8 pF every point of the matching bench runs at tt, ss and ff
      (matching bench at tt with its 16 seeds: pump 2.36 %, I_cal 0.82 %, pulse balance 0.93 ps; at ss
      0.43 %, 1.94 %, 2.51 ps; ``signoff sim signoff/stofrac.toml matching --corner tt`` and ``ss``,
      work tree on top of efe2ded), but ``pg`` slews at about 0.25 mV/ns, the balance loop rings for
      microseconds after the code and output step of ``benches/pump.sp``, and at tt, code 0 and 0.20 V
      the deck reads the source at 16.6 µA against 8.2 µA. With a 4-fin second stage ``benches/pump.sp``
      settles within 0.7 % at tt and 1.6 % at slow-cold, but ``pg`` then runs through its idle level
      at up to 60 mV/ns while the matching deck holds dn, and that deck fails at ff, code 15 and 0.45 V
      ("the gate never came within 2 mv of its idle level with dn held"). A pull-down limit mirrored
      from ``pb``, a smaller ``Rz`` and a ``Cdummy`` of 1, 1.5, 4 or 6 pF each moved the failure from
      one deck to the other.
   5. At the ends of the window a second part of the charge remains with the dummy on ``out``: +0.34 to
      +0.85 fC at code 0 and 0.20 V and −0.28 to −0.44 fC at 0.45 V over the corners (+51 to +79 ps and
      −40 to −43 ps at code 0). ``sr`` sits 10 to 49 mV above the dummy at 0.20 V and ``sk`` 11 to 34 mV
      below it at 0.45 V, where the output switches' gate drive is least, so the dummy path's two
      series switches do not drop what the output switch drops.

Fix
   Not made. The cell was returned to the one-stage amplifier of commit efe2ded, because no sizing
   passed both ``benches/pump.sp`` at 200 ns and the matching deck's source reading at every corner. A
   balance amplifier must slew ``pg`` fast enough for a code step yet not run it through its idle level
   when one side is held, so either the matching deck reads the source against a settled gate, or the
   amplifier gets a class-AB output with a defined idle current. The random part needs more input and
   mirror devices (the mismatch model draws 10 mV for every device, whatever its fins) or a smaller
   capacitance at ``sk`` and ``sr``. The dummy path's drop needs a single switch of the output switch's
   size, with the cal steering moved into its gate drive.

Balance amplifier starved at the low end of the window
------------------------------------------------------

Symptom
   At ss, code 7 and 0.28 V the present cell leaves the dummy 19.8 mV above ``out`` and −0.68 fC on the held
   output, and at code 0 and 0.20 V 80.0 mV and −2.80 fC (schematic, nominal, scratch copy of
   ``benches/pump_match.sp`` described below, work tree on top of commit 6356626). On the cell of commit efe2ded the offset bench
   reads the static offset at +60.8 ps nominal and +92.5 ps at seed 6 at ss (offset bench section of the
   pump and calibration reference manual page).

Cause
   Neither input pair of the one-stage amplifier works at the low end of the window. At ss, code 0 and 0.20 V
   the NMOS pair's tail node ``at`` sits at 36 mV, so its tail is starved, and ``pg`` sits at 0.504 V, 15 mV
   below the PMOS pair's tail node ``bt``, so the PMOS pair's output device is in triode. At code 7 and 0.28 V
   the figures are 56 mV, 0.468 V and 0.524 V. ``pg`` is high there because the two-high 48-fin source
   carries only 7 to 14 µA at ss. Stacking the amplifier's devices for gain moved the dummy from 19.8 to 16.4 mV only, which
   shows that the offset comes from these operating points and not from the devices' output resistance.

Attempts
   All on the schematic, nominal at ss unless a corner or seed is named, in a scratch copy of the tree (work
   tree on top of commit 6356626) with the candidate in place of ``cells/cp.sp``. The dummy's distance from
   ``out`` and the charge of a pulse pair at zero lag come from a copy of ``benches/pump_match.sp`` that also
   prints ``v(xcp.dummy) - v(vc)`` at idle.

   1. One dummy switch a side at the output switch's 64 fins, with the cal steering moved into its gate drive
      (a NAND of ``upb`` and ``calb`` before the sink dummy's inverter, a NOR of ``dn`` and ``cal`` before the
      source dummy's). With the amplifier unchanged the charge at code 15 and 0.45 V fell from −0.53 to
      −0.26 fC and at code 7 and 0.28 V from −0.68 to −0.57 fC, with the dummy where it was.
   2. The NMOS pair alone, sixteen 1-fin devices a side so that it stays in weak inversion, with mirrors of
      four stacked 1-fin devices. The mirror needed so much gate voltage that ``ax1`` fell to ``at`` at 0.45 V,
      and the loop latched with the dummy 189 mV above ``out``. With mirrors of two strings of two stacked
      2-fin devices and a 1-fin tail the dummy sat within 2.8 mV of ``out`` at 0.20, 0.28 and 0.45 V, but
      ``benches/pump.sp`` read the source 15.6 % above the sink at code 0 and 0.20 V.
   3. ``Rz`` 20 kΩ with ``Cpg`` 1 pF made ``benches/pump.sp`` settle at all 27 points of the first gate below
      (worst 2.7 % at ff, code 0 and 0.45 V), but the matching deck failed at ff, code 15 and 0.45 V with "the
      gate never came within 2 mv of its idle level with dn held". ``pg`` crossed its idle level at about
      100 mV/ns, because the zero resistor carries the amplifier's whole current swing as the dummy runs
      down at 26 mV/ns. ``Rz`` of 7 to 10 kΩ, ``Cpg`` of 2 to 3 pF and ``Cdummy`` of 2 to 4 pF passed
      that point but failed ``benches/pump.sp`` at 0.20 V at one corner or more (10 kΩ, 3 pF and 4 pF:
      −1.2 % at ss, but −50.9 % at tt and +192 % at ff, code 0).
   4. The loop's zero moved to the dummy (5 kΩ in series with ``Cdummy`` 2 pF, 0.3 pF straight on the dummy
      to hold it through short pulses) and ``Cpg`` 1 pF straight on ``pg``. ``pg`` then slews at the
      tail current over ``Cpg`` whichever side is held, and the matching deck ran at ff, code 15 and
      0.45 V. ``benches/pump.sp`` still failed at 0.20 V (27.6 % at tt, code 0), because the NMOS pair was
      starved: its tail node fell to 16 mV, and the dummy dropped to 63 mV below the 0.20 V output before
      the loop brought it back.

Candidate
   The PMOS pair is restored, with sixteen 1-fin devices a side, and works through NMOS mirrors only. Its
   dummy side pulls ``pg`` down through one mirror, and its out side pulls ``ax1`` down through a second
   one, so that it adds to the NMOS pair's own current into the PMOS mirror. No pair device has its drain on
   ``pg``. Every mirror is two strings of two stacked 2-fin devices. The compensation is that of attempt 4,
   and the single dummy switches of attempt 1 are kept. The ports, the level tree, the sink amplifier, the
   source and ``R_d`` are unchanged. The candidate then became ``cells/cp.sp``, and every bench that the
   pump reaches was run again on it in the sign-off run named in the README.

   The candidate's runs, each in the scratch copy, gave the figures below.

   ============================================  ========  ========  ========  ==============================
   figure                                        tt        ss        ff        run
   ============================================  ========  ========  ========  ==============================
   source against sink, worst of 9 points        0.66 %    2.15 %    2.24 %    ``benches/pump.sp``, nominal
   I_cal against its ratio, same points          0.55 %    2.49 %    1.09 %    ``benches/pump.sp``, nominal
   matching_pump                                 0.94 %    0.45 %    0.40 %    matching bench
   matching_ical                                 0.72 %    2.10 %    0.22 %    matching bench
   matching_iunit_r                              7.87 %    3.26 %    0.30 %    matching bench
   matching_startup                              3.63 ns   3.34 ns   2.90 ns   matching bench
   matching_pulse_balance                        0.96 ps   2.53 ps   0.81 ps   matching bench
   static_offset                                 17.0 ps   22.2 ps   26.5 ps   offset bench
   pump_step_min                                           10.64 %             pump bench
   pump_step_max                                           10.78 %             pump bench
   pump_bandwidth                                          3.69 MHz            pump bench
   ============================================  ========  ========  ========  ==============================

   The pump deck's points are codes 0, 7 and 15 at 0.20, 0.325 and 0.45 V. The matching bench is
   ``signoff sim signoff/stofrac.toml matching`` at each corner, with seeds 1 to 16 at tt (seed 15 sets
   matching_pump, seed 12 matching_iunit_r). The static offset is ``signoff sim signoff/stofrac.toml
   offset --corner ss``: nominal at most +13.6 ps (high point of N = 19, band 3, trim 6, 0.3386 V, full
   step), and over seeds 1 to 16 at that point −6.6 to +22.3 ps screened, +22.2 ps at seed 15 at the full
   step. At tt and ff only the nominal devices are run, and the largest offsets are at the lock point of
   trim 3 and 0.3055 V (tt) and of trim 1 and 0.3643 V (ff). The pump bench is ``signoff sim
   signoff/stofrac.toml pump --corner ss``. At ss the dummy sits 4.2 mV above ``out`` at code 7 and
   0.28 V, where the pulse pair leaves −0.08 fC, and 5.7 mV above it at code 0 and 0.20 V. At ss, code 0 a
   part of the charge remains at the top of the window (−0.39 fC at 0.45 V, against −0.03 fC at 0.20 V),
   where the switches' gate drive is least.

   Not run on the candidate: the pump bench at tt and ff, the blocks bench, the reference spur, the loop
   bench and the slow-cold and fast-hot crossings. The loop's stability was seen only in the
   settling of ``benches/pump.sp`` and the matching deck.

Pump deck stopped at twice the wire load
----------------------------------------

Symptom
   In the end-to-end run of ``make wireload`` on the clean clone of commit 9c2a17d, ``benches/pump.sp``
   stopped at 20.06 ns at tt with 0.30 fF on every net ("timestep too small", trouble reported at the
   bias's ``enb``), where cal drops and the code changes, so the blocks and pump benches gave no figure at
   tt at twice the load. Scratch runs of the 16 codes at V_M stopped at codes 2, 9, 10 and 12, at 0.29 fF
   too, and ran at 0.31 fF.

Cause
   The deck's numerics, not the circuit: trap integration rang on the small nodes that the switch
   edges kick. Gear ran every code, as did trap at a 10 ps step (78 CPU-seconds a run), with the
   readings within 0.04 %. The same deck also read code 0 at 0.20 V unsettled at ss and slow-cold
   (the source 1.8 and 1.2 % above a run held 400 ns), since it started every run at code 7 with cal high
   and waited 200 ns for the balance loop after the change.

Fix
   ``benches/pump.sp`` runs under gear from the operating point at the code and voltage under test, with
   a 10 GΩ shunt and a node set on ``enb`` so that the operating point converges at all 480 points of the
   sweep over corners, crossings and both loads, and reads the pulses at once (75 ns, about 2.4
   CPU-seconds a run against 5 to 8). I_cal has its own 20 ns deck, ``benches/ical.sp``
   (pump and calibration reference page, Testbenches).

Pump noise per ampere unchanged at twice the levels
---------------------------------------------------

Symptom
   With every tree resistor halved, every tree switch, the pass device and the source doubled, and
   nothing else changed, the noise current at the dummy node over the level stayed within 0.5 % of the
   earlier figure at 10 kHz, 100 kHz and 1 MHz (tt, code 7: 33.42 against 33.35, 15.66 against 15.62
   and 7.90 against 7.87 ppm/√Hz), where half the current was expected to lower it by about 29 %,
   or by 7 % if the reference divider set it.

Cause
   ``.noise`` by source puts 98 to 99.8 % of the noise power below 1 MHz in the balance amplifier
   at tt and ss, and at most 0.2 % at tt and 1.7 % at ss in the divider and the sink amplifier
   together. The deck holds the dummy node, so the amplifier's noise on ``pg`` reaches the source
   through the source's transconductance, which doubled with its fins and its current. The tree and the divider, whose
   shares the estimate rested on, hardly take part.

Fix
   ``Cpg`` is 2 pF, so the source's transconductance over the capacitance on ``pg`` is what it was
   before the doubling. The noise per ampere then falls by 40 % at 1 MHz and by 46 % at 10 MHz at tt
   (32 to 37 % at ss), and stays within 2.5 % at 10 and 100 kHz, most likely because the capacitor
   does not yet set the impedance on ``pg`` there (pump and calibration reference page, Noise).

Wider inputs of the sink amplifier moved the levels
---------------------------------------------------

Symptom
   With the eight input devices of the sink amplifier at 4 fins each, the levels fell by 2.2 % at tt
   (code 3, 21.94 against 22.44 µA) and by 5.1 % at ss (code 7, 25.79 against 27.19 µA). At ss
   ``vs`` sat 4.0 mV below ``vref`` (73.8 against 77.8 mV).

Cause
   The wider inputs need 57 mV less gate voltage, so the tail's drain moved down by as much, most
   likely raising the tail current. The second stage is set for the load's current density at the
   earlier tail current, and ``so`` sat 2.8 mV below ``sad``. The degenerated first stage has little
   gain, so most of that offset reached ``vs``.

Fix
   The inputs stay at 1 fin. Their share of the noise power at the dummy node is at most 0.23 % at tt
   and 1.84 % at ss at 1 MHz and below (codes 3 and 7, with ``Cpg`` at 2 pF), so wider devices could
   lower the noise current there by 1 % at most. The 10 pF on ``vref`` alone moved no level or I_cal
   by more than 1 ppm at tt over the 16 codes at the three voltages.

Matching deck's source reading at twice the levels
--------------------------------------------------

Symptom
   At ff the matching bench stopped at its first point (code 15, 0.20 V) with "the gate never came
   within 2 mv of its idle level with dn held".

Cause
   The deck reads the source where its gate passes within 2 mV of its idle level after the up hold.
   At 103 µA the up hold drives ``pg`` 14 mV (with ``Cpg`` at 2 pF) or 26 mV (at 1 pF) above its
   idle level, and it came back within 2 mV only at 6.9 to 7.0 ns with either capacitor, too late for
   the 100 samples that the deck needs before its end at 7 ns.

Fix
   The dn hold runs to 8 ns. At ff, code 15 and 0.20 V the gate then stays within 2 mV for 440
   samples against the 100 that the deck requires, and all seven points read.

Ripple deck without an initial time point
-----------------------------------------

Symptom
   With the side points moved to the ends of each band's lock range, the offset bench stopped at tt on
   ``benches/refspur.sp`` at band 9, trim 3 and 0.345513 V ("Timestep too small; initial timepoint:
   trouble with node xbias.enb", ngspice exit 1). With a node set of ``xbias.enb`` at 0 V the same
   failure came back at ff, seed 9, trim 1 and 0.357892 V, where 0.357891 V had run in the run before
   (offset bench, ``signoff sim signoff/stofrac.toml offset``, commits 1fd565a and 384f717).

Cause
   The joined deck's operating point is marginal at the bias's enable inverter and fails at points a
   microvolt apart, a few in a few hundred runs. The new side points put the bench on voltages that it
   had not run before. The tt deck ran 0.2 mV either side, and the ff deck ran without the node set, so
   the circuit has a solution there.

Fix
   ``benches/refspur.sp`` sets ``xbias.enb`` to 0 V for the operating point with ``.ic`` (en is tied
   high). Both failing decks then ran, with charges within 1.1e-6 fC of the same decks converged with the
   node set (tt) or without it (ff). The offset bench runs a point that still finds
   no initial time point again 10 µV higher, at most twice, and prints each point so moved.

Static offset at ff over the seeds
----------------------------------

Symptom
   With the seeds screened at ff, the corner of the largest nominal figure, the row ``static_offset``
   reads 47.1 ps against 30 (seed 15, and 33.7 ps at seed 3) at the high end of N = 19's lock range
   (band 15, trim 1, 0.3579 V), where the nominal devices read 27.3 ps (offset bench on commit 42e28a8,
   cells of commit a954171). At ss, where the seeds ran before, seed 15 read 22.2 ps.

Cause
   The trimmed pump is lowest at ff (trim 1, a charge slope of 13.5 µA at the full step), where the
   ring's gain is highest, so each femtocoulomb of the pulse pair's charge costs the most time there.
   Seed 15 raises the zero-lag charge from 0.386 to 0.638 fC.

Fix
   Not made on these cells. The pump at twice its current, with the 64-fin output and dummy switches and
   their drivers kept, halves the offset in time, so seed 15 would read about 24 ps. The row stays open
   until the bench runs on that pump.
