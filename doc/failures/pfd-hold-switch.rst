Weak hold switch at mid-rail
============================

The first HOLD switch was a standard-threshold transmission gate (NMOS 2 µm,
PMOS 4 µm). At mid-rail the NMOS has about 0.1 V of overdrive and the PMOS
little more, and the gate came to about 2.9 kΩ at tt_027C_1v80 in a scratch deck on the schematic. With the pump
left on at trim 15, HOLD kept VP only 315 mV from VMID, where the filter
resistor alone gives 552 mV.

Fix: the gate uses nfet_01v8_lvt (8 µm) and pfet_01v8_lvt (8 µm, L = 0.35 µm).
In a scratch transient on the schematic, with the pump on at trim 15 and VMID
from an ideal source, VP now stays within 64 mV of VMID at
tt_027C_1v80, 112 mV at ss_125C_1v71 and 36 mV at ff_n40C_1v89. The sequencer
holds VP with the pump off, so the switch normally carries only leakage.
