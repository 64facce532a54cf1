Junction areas
==============

The BSIM-CMG cards of the kit give a device no junction capacitance unless its instance carries ADEJ, ASEJ, PDEJ and PSEJ. Every device in ``cells/`` therefore carries them, scaled from the figures of one fin by its ``nfin``.

Figures of one fin
------------------

The source or drain of a fin is taken as the diffusion between two neighbouring gates, across the width of the fin.

========================  ===========  ==========================================================
quantity                  value        source
========================  ===========  ==========================================================
gate pitch                54 nm        GATE.S.1 (exact horizontal gate pitch)
gate length, drawn        20 nm        GATE.W.1 (exact horizontal gate width)
diffusion between gates   34 nm        54 nm less 20 nm, equal to GATE.S.2 (minimum gate spacing)
fin width                 6.5 nm       ``tfin`` of the typical nmos_lvt and pmos_lvt cards
fin pitch                 27 nm        FIN.S.1, and ``fpitch`` of the cards
junction area a fin       2.21e-16 m²  34 nm × 6.5 nm
junction perimeter a fin  81 nm        2 × (34 nm + 6.5 nm)
========================  ===========  ==========================================================

The rules were read from the kit's *ASAP7 PDK Design Rule Manual* (PDK release 1p7), section 3.3 (FIN design rules, table 3.3.1) and section 3.4 (GATE design rules, table 3.4.1). The fin width was read from the kit's BSIM-CMG model cards for ngspice at the TT, SS and FF corners, which set ``fpitch`` to 27 nm at every corner and ``tfin`` to 6.5 nm at TT, 6 nm at SS and 7 nm at FF. The manual draws the fin 7 nm wide (FIN.W.1). The junction is a layout quantity and the same at every corner, so it is taken from the typical card's 6.5 nm, the width that the nominal device simulates. The 7 nm drawn width would add 8 % to the area and 1 % to the perimeter, and the perimeter term dominates.

The figures agree with those fixed for the project. Each fin is counted as its own diffusion, so merged fins of a wide device and diffusion shared between stacked devices are not credited. This overstates the junction somewhat, which errs towards slower circuits.

Use in a cell
-------------

Each subcircuit sets the figures once as a local parameter and every device scales them by its fin count, as in this device of ``div16``::

    .param fin_area=2.21e-16 fin_perimeter=81n
    Np0a x0 q0 vdd vdd pmos_lvt nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_perimeter} psej={2*fin_perimeter}

A local ``.param`` inside ``.subckt`` is honoured by the ngspice on this machine.
