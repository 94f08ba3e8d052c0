Random jitter budget
====================

The budget in ``aaric/jitter.py`` estimates the random jitter of the locked
loop from 10 kHz to 25 MHz at 750 MHz (N = 15). Every figure it gives is an
estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the ring's noise is built from ``.noise`` at bias points and an
impulse sensitivity function (ISF) from charge kicks, and the other sources
come from ``.noise`` runs and loop equations. The specification's limit is
12 ps rms, with 9 ps as its stretch.

Method
------

The ring is simulated with every cell off, where the tri-state DCO study puts
its largest period variance, and scaled to the locked code afterwards.

- A short transient of ``dco_core`` at every cell off, VP at mid-rail, gives
  the period. The period equation's Tmax missed it by 3% at typical, which is
  as much as the step in kick phase, so the kicks are timed from the measured
  period.
- A second transient puts 31 triangular kicks of ±5 fC (20 ps wide) into
  ``stage2``, one every 1 + 1/31 periods, so that their phases step evenly
  through the cycle. The permanent shift of the edges of all five nodes after
  each kick is fitted by least squares, and shift over charge is the ISF.
  Kicks alternate in sign, so even-order errors cancel between neighbours.
- The stage that drives ``stage2`` (``dco_inv`` and ``dco_prop``) is then
  held at 64 bias points of one settled cycle, with its output on a DC source,
  and ``.noise`` of the source's current gives each device's thermal and 1/f
  densities from 1 kHz to 10 GHz.
- Each device's noise is taken as a fixed spectrum times a profile over the
  cycle. The product of profile and ISF is split into harmonics of the ring
  frequency. Each harmonic picks up that device's noise at its own frequency,
  and the harmonic at DC picks up the noise at the offset itself, which
  carries the flicker. All five stage nodes are taken equal.
- The period variance is scaled by 1 − ϑ[X,Y] at the locked code, after
  eq. 27 and 28 of "A comprehensive in-depth study of tri-state inverter based
  DCO" (section 3.2). Because the ring fills row by row, each stage keeps its
  own load 1 + β n + β_fine m, and ϑ is the mean of 1 − 1/(1 + β n +
  β_fine m)² over the stages. At whole rows this is eq. 28 with X = 5.

VP moves the ring by Kdp, so the proportional path enters as frequency noise
of Kdp² S_VP(f).

- ``.noise`` of VP is run on the bias block, the pump at trim 8 and the five
  proportional cells, with the pump idle and with each half on.
- The kit's poly resistor bodies depend on their own voltage, so ngspice makes
  them behavioural sources without noise. Each kit resistor in the bias and
  pump cells gets a Norton current of 4kT/R, with R measured on a twin and
  its transfer to VP from an AC run. The heads' own ngspice noise is then left
  out, so it is not counted twice.
- The excess noise of each pump half, over the filter resistor's
  transimpedance, is its noise current, scaled to the pump current in use.
  Both halves are on for the PFD reset of 196 ps, the reset delay of the
  behavioural PFD fitted at typical. The switching folds the current's noise
  from every harmonic of the reference, weighted by d² sinc²(m d).

The remaining sources follow from equations.

- Fine-code quantization: a first-order modulator at fout/4 moving the DCO in
  steps of one fine LSB, each held for a modulator clock. Its quantization is
  taken as white, although a constant fractional word makes tones.
- Bang-bang dither: the part of each sign decision that its linear gain does
  not explain has a variance of 1 − 2/π for a Gaussian phase error. It moves
  the divided period by 2^−k LSB / (fDCO fref) a decision, through the integral
  path alone.
- Reference: a floor of −145 dBc/Hz at 50 MHz, which is assumed and not
  simulated, raised by N.

Ring, VP and quantization noise are shaped by the loop's error function
1 − T(f), dither by the integral path and the error function, and the
reference by T(f), all from ``aaric/response.py``. The total is the rss of the
lines.

Run at typical
--------------

From ``python3 -m aaric.jitter HEADER NETLIST build/jitter_work/tt 1.8`` on
2026-12-22, with the header and cell netlist that ``signoff sim
signoff/aaric.toml loop --corner tt_027C_1v80 --at ndiv=15`` leaves in its
folder (schematic, with the core's wire estimates). The loop is the one that
the standalone run sets: Tmax 3.7042 ns, β 0.1076, β_fine 0.02462, Kdp
0.421 GHz/V, coarse 81, g 0.25, ki from ``bang_bang_ki`` at σ = 15 ps, a fine
LSB of 1.3 MHz, k = 10, a pump current of 118 µA and R = 3.44 kΩ. The loop
bandwidth is 2.38 MHz with 0.2 dB of peaking.

.. list-table::
   :header-rows: 1

   * - Source, 10 kHz to 25 MHz at 750 MHz (estimate)
     - ps rms
   * - ring (1.26 thermal, 3.40 flicker)
     - 3.62
   * - fine-code quantization
     - 1.44
   * - bang-bang dither
     - 0.64
   * - pump, resistor and VMID
     - 3.42
   * - reference
     - 0.49
   * - total (rss)
     - 5.25

Figures along the way:

- The period at every cell off is 3.8211 ns. The kick fit leaves 49 fs rms
  against edge shifts of 1.66 ps rms, and the ISF runs from −0.68 to
  0.56 ps/fC. The ISFs from the positive and from the negative kicks alone
  differ by 4% rms.
- The period jitter from thermal noise is 614 fs at every cell off. At coarse
  81 and fine word 7.30, ϑ is 0.870, which leaves 221 fs.
- VP carries 46 nV/√Hz at 1 MHz. Most of it comes through VMID: 35 nV/√Hz
  from the two 158 kΩ bodies of the bias reference divider, falling above
  4 MHz, and 29 nV/√Hz from the devices of the bias block and the idle pump.
  The filter resistor adds 7.5 nV/√Hz and the pump pulses 3.7 nV/√Hz. The
  filter resistor measures 3.45 kΩ, and the pump halves carry 117 and
  120 µA.
- ngspice took 159 s in all, 131 s of it in the kicked transient, on a shared
  machine. The ring runs hold 1.34 GB each and run one at a time.

The loop above assumes 15 ps rms at the flop. With σ taken as the budget's
own total and the budget recomputed from the same simulations, it settles at
4.96 ps after three passes, so the assumption errs on the safe side.

Known-answer tests
------------------

``tests/test_jitter.py`` holds known answers for the two largest lines, on
synthetic ngspice files and waveforms:

- VP noise: the files of a filter of 3.44 kΩ beside 2 pF, whose noise at VP
  is 4kT/R of the resistor and the gated pump's noise through that
  impedance, read back within 1% from 1 kHz to 10 GHz. Doubling the pump
  current doubles the pump part. A missing, truncated or garbled VP file, a
  file on another sweep, and a pump half that adds no noise to the idle run
  each fail.
- ISF alignment: a ring whose edges move by a known sensitivity for kicks at
  known phases, peaking at 0.3 of a cycle, gives its ISF back within 1/64 of
  a cycle, and a noise source at that phase against one half a cycle away
  gives the closed-form ratio of 2.6 within 1%. The same source 1/16 of a
  cycle late falls outside that tolerance.

Limits of the estimate
----------------------

- Flicker dominates the ring line. It rests on the kit's 1/f models, and the
  scaling by 1 − ϑ, which the study derives for white noise, is applied to it
  as well.
- Disabled tri-state and fine cells are taken as silent, as in the study, and
  OUT, which carries the buffer input and a larger wire estimate, is taken
  equal to the other stage nodes.
- The reference floor and the PFD reset width are assumed. The flop, divider
  and buffer noise are not in the budget.
- Only typical has been run. The budget has not been compared with any
  measurement.
