Pump model charge at high trim
==============================

The pfd_pump bench gives the static pump currents at tt_027C_1v80 with VP held
at VMID: 27.37 µA up and 26.52 µA down at trim 0, 200.56 µA and 205.05 µA at
trim 15. With these currents, and with no load on its inputs, ``pump_model``
driven by ``pfd`` gave 7% more charge than ``chargepump`` at 300 ps of DN lead
and trim 15 (−70.0 against −65.4 fC, schematic, in a scratch run of the
models_check decks). Two causes were found.

- A long DN pulse delivers less than its static share. A least-squares fit of
  the charge of 17 cycles from −300 to +300 ps against the UPB and DN widths of
  ``pfd`` gives 197.9 µA up and 197.8 µA down at trim 15, and 28.0 µA and
  26.2 µA at trim 0.
- ``chargepump`` loads UP and UPB with 5.7 fF and DN and DNB with 2.5 fF
  (switching charge over 1.8 V, scratch transient at tt_027C_1v80). Without that
  load the ``pfd`` outputs were faster and ``pump_model`` saw longer pulses. Adding
  it moved the charge a cycle near zero skew by about 2 fC at trim 15.

Fix: ``pump_model`` uses the fitted currents, linear in the trim code, and
carries the gate loads. Only UPB and DN steer its currents. Their thresholds
(0.5 and 0.55 of VDD) place the model's zero 5.7 ps early at trim 0, and 6.4 ps
and 3.8 ps late at trims 8 and 15. One threshold pair can't do better, because
the cell's own zero is at 6.9, 3.1 and 7.1 ps for trims 0, 8 and 15.

The fitted currents differ by 0.1 µA at trim 15, where the static currents
differ by 4.5 µA. That difference flows into VMID while the pump is idle, so
with ``pump_model`` the transistor bias holds VMID 2.2 mV higher at trim 15
than with ``chargepump``.

Results
-------

Schematic, tt_027C_1v80, from
``signoff sim signoff/aaric.toml models_check --corner tt_027C_1v80``.

======================  ======
Figure                  Value
======================  ======
pump_charge_error_pct   −4.23
pump_zero_error_ps      6.37
pump_gain_error_pct     −5.75
bias_charge_error_pct   −0.27
vmid_error_mv           2.23
filter_error_pct        −0.12
hold_error_pct          −0.65
======================  ======
