VMID moved by the charge pump
=============================

While the pump is idle, its UP and DN currents are steered into VMID. A pulse
sends one of them to VP instead, and the charge comes back to VMID through the
filter resistor with the time constant of R and Cr (1.8 ns at typical). Each
pulse is therefore a charge dipole at VMID, net zero but about Icp times the
pulse width while it lasts. The first bias block held VMID with a 2 pF MIM and
a two-stage Miller buffer. Its class A sink gave 60 µA, less than Icp at the
upper trims. Pump enable also disturbed VMID, because EN started the pump's
mirrors and the two sources did not come up together.

The vmid testbench measures this on the schematic. It drives the PFD, pump and
bias with a lone 1 ns UP pulse, a lone 1 ns DN pulse, and ten UP/DN pairs at
50 MHz with 300 ps of skew of either sign, then enables the pump with VMID
settled, at trims 0 and 15. With the first bias block, VMID moved by 51 to
80 mV for a pulse and by 109 to 150 mV at enable. At ss_125C_1v71 it took 199 ns
to return within 1 mV of its rest value.

Fix
---

We made the decoupling capacitor the main defence and rebuilt the buffer and the
pump enable around it.

- The dipole lasts 2 to 5 ns, which is too fast for any buffer of our power, so
  VMID now carries 61 pF of MIM (48 cells of 25 µm by 25 µm, about
  30,000 µm²). A 1 ns pulse at trim 15 then moves VMID by 2 to 3.5 mV.
- The buffer is a single-stage symmetrical OTA (40 µA tail, mirror gain 6,
  120 µA at the output in each direction). The 61 pF is its dominant pole, so
  it needs no Miller capacitor and settles without ringing. Its low-frequency
  output resistance is 0.37 to 0.75 kΩ (scratch AC run on the schematic), which
  puts the closed-loop bandwidth at 3.5 to 8 MHz.
- The pump's mirrors now run whenever IBIAS flows (Mdac_enable, Mbias_n_off
  and Mbias_p_off are gone). EN switches each source between its steering pair
  and a park switch into VMID (Mup_enable and Mup_park, Mdn_enable and
  Mdn_park). The park switches are sized for the same source voltage as the
  enabled path, so enabling the pump leaves the current into VMID unchanged.
- The divider switches were resized (PMOS 10 µm, NMOS 2 µm) for equal drops,
  which removed a 2.6 mV error in the reference at typical.

We kept the idle currents flowing into VMID. Steering them into a dummy node
held at VP by a follower would make VMID absorb the whole Icp times the pulse
width through R on every cycle, instead of a dipole that cancels. A push-pull
follower output would lower the impedance at 10 to 100 MHz, but in the first
few nanoseconds of a pulse only the capacitor acts.

The steady difference between the idle UP and DN currents flows into VMID and
sets its offset. At trim 15 the pump sinks 2 to 8 µA net, which puts VMID 1.2
to 4.3 mV below VDD/2 at the corners and crossings below. The UP enable switch
takes about 60 mV of the source's headroom. At trim 15, UP now falls 2.2% short
of DN at tt_027C_1v80, against 1.4% before.

Results
-------

Schematic, trims 0 and 15, from ``signoff sim signoff/aaric.toml vmid --corner C``
and the same for ``pfd_pump`` and ``offset``. The rows marked first are the bias
block and pump as they were before this fix, run with the same testbenches from a
scratch configuration.

================================ ============== ======= ======= =======
Figure                           Design         tt      ss      ff
================================ ============== ======= ======= =======
vmid_step_mv (max 5)             first          64.4    51.3    80.4
vmid_step_mv (max 5)             now            2.62    2.02    3.51
vmid_settle_ns (max 10)          first          16.1    199     11.8
vmid_settle_ns (max 10)          now            2.12    2.20    1.94
vmid_enable_mv (max 10)          first          125     150     109
vmid_enable_mv (max 10)          now            0.53    0.54    0.59
vmid_enable_settle_ns (max 100)  now            0       0       0
vmid_offset_mv                   now            −2.23   1.30    −2.52
offset_ps (±50)                  first          −3.2    −2.6    −9.1
offset_ps (±50)                  now            −4.4    −6.5    −9.7
power_bias_mw                    first          0.15    0.11    0.20
power_bias_mw                    now            0.32    0.25    0.44
power_pfd_pump_mw                first          0.45    0.35    0.58
power_pfd_pump_mw                now            0.45    0.36    0.59
vmid_error_mv of pfd_pump        first          −2.38   −1.47   −2.97
vmid_error_mv of pfd_pump        now            0.58    1.30    0.14
vmid_settle_ns of pfd_pump       now            296     314     224
================================ ============== ======= ======= =======

The offset entries are the worst of the two trims. The vmid_settle_ns of
pfd_pump is the bias start-up, to 1% of VDD/2.

The vmid testbench was also run at two crossings with ``--at``. At
ss_125C_1v71 and −40 °C, vmid_step_mv was 1.79, vmid_enable_mv 0.46 and
vmid_offset_mv −4.26, and offset_ps stayed between −3.8 and 0.1. At
ff_n40C_1v89, 125 °C and 1.71 V, vmid_step_mv was 3.16, vmid_enable_mv 0.61
and vmid_offset_mv −1.91. The transistor loop has not been rerun with this
bias block.
