Package
=======

The Python package ``stofrac`` holds the reference modulator, the loop model, the measurements, the
command benches and the reports drawn from their runs, each layer in its own folder. A module imports only
modules of its own layer or of the layers below it, never one above, and no group of modules imports itself in a circle. The rule covers
imports inside functions as well. ``tests/test_layers.py`` reads every module with Python's ``ast`` and
fails on an upward import, an import circle, an import of a module that is not in the package or a module
outside the five folders.

.. list-table::
   :header-rows: 1

   * - layer, from the bottom
     - folder
     - modules
     - contents
   * - reference modulator
     - ``stofrac/reference/``
     - ``mash``, ``tones``
     - the bit-exact MASH 1-1-1 reference and the spectra of its output sequences
   * - model
     - ``stofrac/models/``
     - ``model``, ``eventloop``, ``fit``, ``sequence``, ``fracspur``
     - the linear loop model and its built constants, the event-driven loop, the fit of parameters to the
       block benches and its parameter files, the calibration sequence run on the event model, and the
       fractional spur sweep
   * - measurements
     - ``stofrac/measurements/``
     - ``measure``, ``spice``, ``runfolder``, ``mismatch``, ``blockfigures``, ``loopfigures``, ``spur``,
       ``mmd_post``, ``ringnoise``, ``noise``, ``plots``, ``flowplot``, ``limits``
     - waveform and log readers, ngspice runs and run folders, mismatch seeding, the figures read from block
       and loop runs, the ring's phase noise, the jitter estimate by source, the plots, and the specification
       rows with their margins, a run's values.csv and the pending list
   * - benches
     - ``stofrac/benches/``
     - ``bench``, ``loopbench``, ``pumpbench``, ``offsetbench``, ``mmdbench``, ``matching``, ``logicbench``,
       ``flowbench``, ``crossings``, ``ringsweep``, ``wireload``
     - the command benches of the sign-off configuration, the closed-loop deck that they share, the ring
       sweep, the crossings and the wire-load check
   * - reports
     - ``stofrac/reports/``
     - ``datasheet``
     - the datasheet generated from finished runs, and its check against a run

The model's folder is ``models`` rather than ``model`` because its linear part is the module ``model``. The
jitter estimate (``noise``) is placed with the measurements, because it reads the sensitivities that the
blocks bench leaves in its run folder and the ring's phase noise from the ring's runs, and combines them
with the model. The trim constant ``TRIM_K`` is one of the model's built constants, and the fitted
parameter files record it.

A module with a command line runs as ``python3 -m stofrac.LAYER.MODULE``, for example
``python3 -m stofrac.benches.bench blocks`` or ``python3 -m stofrac.models.sequence --nominal tt``.
