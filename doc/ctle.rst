Receive equaliser
=================

``ctle`` is a continuous-time linear equaliser placed in every lane between the receiving pad and the two strongarm slicers. It is a pseudo-differential NMOS pair with the pad on one gate and the reference ladder's ``vref`` on the other, resistor loads, and source degeneration of a resistor in parallel with a capacitor bank switched by the peaking code. The gain at DC stays below 0 dB, so the eye grows by equalisation and not by gain. Each slicer takes ``outp`` on its ``in`` and ``outn`` on its ``vref``, so its kickback lands on the equaliser's outputs and not on the pad or the shared ladder.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``in``
     - receiving pad
   * - ``vref``
     - reference ladder output
   * - ``peak1``, ``peak0``
     - peaking code, 2 × ``peak1`` + ``peak0``, each at ``vdd`` for 1 and ``vss`` for 0
   * - ``ibias``
     - 25 µA bias current in, divided by the receiving die's ``res_spread``
   * - ``outp``, ``outn``
     - differential output to the slicers; ``outp`` − ``outn`` has the sign of ``in`` − ``vref``
   * - ``vdd``, ``vss``
     - receiving rail

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - purpose
   * - M1, r4
     - 6 fins lvt, 4.4 kΩ
     - bias diode, degenerated like the tails
   * - M2, M3, r5, r6
     - 66 fins lvt, 400 Ω
     - tails, 11 × the bias (275 µA a side); the resistors divide the tails' current mismatch by about 2.5
   * - M4, M5
     - 64 fins lvt
     - input pair, 1.25 mV threshold sigma a device
   * - r1, r2
     - 745 Ω
     - loads, 0.2 V below the rail at the nominal tail current
   * - r3, c1
     - 1040 Ω, 21 fF
     - degeneration and the code 0 zero
   * - c2, M6
     - 14 fF, 24 fins slvt
     - added by ``peak0``
   * - c3, M7
     - 60 fF, 48 fins slvt
     - added by ``peak1``

Every resistor scales with ``res_spread`` and every capacitor with ``cap_spread``, and the tail current scales with the inverse of ``res_spread``. The drop across the loads, and with it the output common mode, therefore depends on the mirror only. Because the gain at DC tends to 2 × r1 / r3 as the pair's transconductance rises, it stays below 0 dB at ff. The input pair is lvt, although slvt would leave the tails more headroom. With the pad at the rail and ``outn`` low, an slvt pad device enters triode. In a DC sweep of the bench's code 0 instance at ss (schematic), 100 mV above ``vref`` came out 25 % short of the small-signal gain with an slvt pair and 13 % short with lvt. The switches are slvt, so that they are fully on with the 0.4 V of gate drive left at ss.

Bench
-----

The ``ctle`` command bench (``benches/ctle.py``) places one instance of the cell for each peaking code, each on its own rail with its own bias source. ``in`` and ``vref`` sit at the nominal trim level, 100 mV below the receiving rail, and ``in`` carries the AC source. Each output is loaded with 2.3 fF, the gate capacitance of two strongarm inputs (one slicer evaluating and the other precharging) measured from the strongarm cell by AC runs at 8 GHz, largest at ff. The bench reads the operating point, the differential response at 1 MHz and at 8 GHz, and the current of the input source at 8 GHz, from which the input capacitance is Im(I)/(2πfV) with the Miller charge of the pad device included. A noise run for each code integrates the differential output noise from 1 MHz to 80 GHz, the noise bandwidth of the slicer's 6 ps integration window, and refers it to the input through that code's gain at DC. A second deck holds 32 copies of the cell at code 0 with fixed mismatch seeds (10 mV/√fins on every transistor) and refers their output offsets to the input the same way.

The bench exits with an error when a run fails, when a value is missing or unreadable, and when the response at DC has the wrong sign, which catches swapped outputs. The gain at DC is printed for each code, and its largest over the codes both as a ratio (``dc_gain``) and in decibels (``dc_gain_db``). Both decks together take 2.6 to 2.7 CPU seconds at tt and ss and about 7.5 at ff, where the seed deck's operating point fails gmin and source stepping and falls back to a transient (``signoff sim signoff/slice.toml ctle`` at each corner).

Figures
-------

The figures below come from the schematic, by the ``ctle`` bench at each corner (``signoff sim signoff/slice.toml ctle --corner tt``, and ``ss`` and ``ff``). The gain at DC is the same at every code.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - gain at DC (dB)
     - −0.49
     - −0.82
     - −0.38
   * - peaking at 8 GHz, codes 0 / 1 / 2 / 3 (dB)
     - 2.58 / 4.46 / 6.74 / 7.12
     - 3.05 / 4.60 / 5.95 / 6.24
     - 1.71 / 3.43 / 6.40 / 6.89
   * - input capacitance, code 3 (fF)
     - 2.52
     - 2.34
     - 2.60
   * - output common mode (V)
     - 0.502
     - 0.464
     - 0.544
   * - supply current with the bias (µA)
     - 556
     - 468
     - 664
   * - power (mW)
     - 0.389
     - 0.307
     - 0.494
   * - input-referred offset sigma, 32 seeds (mV)
     - 2.55
     - 2.34
     - 2.64
   * - input-referred noise, code 3 (mV rms)
     - 2.01
     - 2.29
     - 1.88

The noise is above the 1 mV that the slice architecture sets (section Receive equaliser) at every corner, and is listed in ``signoff/pending`` with three recorded variants of the cell. At tt on code 3 the input pair gives 54 % of the output noise power, the loads 33 % and the bank's switches 7 % (noise run of the bench's deck, schematic). Both are filtered by the single pole at the outputs, so their output noise scales as kT/C on the output capacitance of about 4.5 fF a side, times a factor that grows with gm × r1. That product is set by the 0.2 V drop across the loads and by the pair's gm/I, not by the current, so a larger power budget would not lower the noise. More capacitance on the outputs would, at the cost of peaking at 8 GHz.

The tail current at ss is 7 % below its nominal value, because the tails work at a lower drain voltage than the bias diode. The output common mode at ss is therefore 0.464 V rather than 0.455 V.
