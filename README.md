# AARIC

AARIC is a hybrid PLL clock generator for SKY130 systems-on-chip. It multiplies a 50 MHz reference by N = 10 to 15 into a 500 to 750 MHz clock, from 1.8 V ±5% and −40 to 125 °C. The proportional path is analog: a NAND PFD drives a charge pump into a poly resistor tied to mid-rail, and the resistor voltage VP starves one cell in each stage of the ring. The integral path is digital: a sampling flop decides early or late at every reference edge, and the logic accumulates those decisions into the fine word of the DCO, which a first-order sigma-delta modulator at fout/4 dithers across the fine row. The DCO is a five-stage ring of inverters with a tri-state matrix of 51 rows that fills row by row.

```
ref ─┬──────────────► PFD ─UP/DN─► pump ─► VP ──(R to VMID, Cr)──► proportional cells ─┐
     │                 ▲                                                                │
     └─► sampling flop ┤ early ─► integral path @ fref ─ fine word ─► SDM @ fout/4 ─ coarse_en[254:0], fine_en[9:0] ─► dco_core ─► buffer ─► clk_out
                       │                                                       ▲                                                 │
                       └── div ◄── divider (3 × TSPC 2/3) ◄────────────────────┼─────────────────────────────────────────────────┤
                                                               prescaler ÷4 ◄──┴─────────────────────────────────────────────────┘
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 75df046 on 2026-12-25 (`signoff run signoff/aaric.toml` and `make timing` inside `make test`, logs in `build/signoff/aaric` and `build/flow`), which took 59.7 minutes (3581 s) and ended in SIGNOFF OPEN: every item that failed stands in `signoff/pending`, which holds the locked cycles of the transistor loop at typical and N = 10, the bare-speed row, the flow's rows and the parts not built yet. The three planted faults were all caught: the inverted search comparison failed the logic bench (132 failed checks), pump trim bits 1 and 3 crossed in the pump's schematic put the model's bandwidth at N = 10 at 4.940 MHz at typical, outside the row's 4 MHz (3.907 at ss_125C_1v71 and 3.455 at ff_n40C_1v89), and the divider's middle and last ratio bits crossed divided by 12 at N = 10 at every corner. Every analog figure is from the schematic, with junction areas and estimated wire loads. The settling run has the behavioural DCO and divider, and the model every block behavioural and fitted at its corner; both, and the transistor loop, co-simulate the whole logic (`aaric_logic`) in d_cosim. The logic figures are from Icarus, around the event-driven twin of the loop. A dash marks a corner at which the row does not hold. The loop rows run at N = 15 (750 MHz) at every corner and at N = 10 (500 MHz) at typical, each at the pump trim that the table gives the band of its run, as the chip does: 10 at ss_125C_1v71, 7 at typical and 6 at ff_n40C_1v89 at N = 15, and 6 at typical and N = 10. The model rows run at N = 10 and 15, both from one model run a corner, with the table's trims. Each bench simulates everything that it prints.

| Row | Limit | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Source | Bench |
|---|---|---|---|---|---|---|
| DCO, every cell off (MHz) | ≤ 475 | 187.0 | 261.7 | 360.5 | schematic | dco |
| DCO, every cell on (MHz) | ≥ 790 | 1237.7 | 1669.7 | 2280.6 | schematic | dco |
| fine span over the largest coarse step | ≥ 1.5 | 1.982 | 2.111 | 2.237 | schematic | dco |
| largest coarse step, 475 to 790 MHz (MHz) | ≤ 10 | 4.51 | 6.31 | 9.04 | schematic | dco |
| Kdp near 750 MHz (GHz/V) | 0.3 to 0.6 | – | 0.420 | – | schematic | dco |
| DCO power near 750 MHz (mW) | ≤ 10 | – | 7.64 | – | schematic | dco |
| every cell on, no wire estimates (MHz) | ≥ 1760 | **1435.3, unmet** | – | – | schematic | dco_sizing |
| output duty at 750 MHz, 10 mismatch samples (%) | 45 to 55 | – | 49.73 to 51.00 | – | schematic | buffer |
| buffer power (mW) | ≤ 1 | – | 0.214 | – | schematic | buffer |
| divider ratio at N = 10 and 15 | ± 0.01 | 10, 15 | 10, 15 | 10, 15 | schematic | divider |
| DIV duty at N = 15 (%) | 40 to 60 | 46.58 | 46.66 | 46.66 | schematic | divider |
| divider top frequency over the search's highest | ≥ 1 | 1.54 | 1.53 | 1.60 | schematic | divider |
| divider power (mW) | ≤ 1.5 | – | 0.075 | – | schematic | divider |
| CK4 duty at 750 MHz (%) | 45 to 55 | 49.94 | 50.04 | 50.02 | schematic | prescaler |
| prescaler power (mW) | ≤ 0.5 | – | 0.033 | – | schematic | prescaler |
| detector zero offset, worse of trims 0 and 15 (ps) | ± 50 | −6.45 | −4.42 | −9.71 | schematic | offset |
| VMID step for a lone pump pulse or pair (mV) | ≤ 5 | 2.02 | 2.61 | 3.49 | schematic | vmid |
| closed-loop bandwidth after trim, N = 10 / 15 (MHz) | 1 to 4 | 2.521 / 2.551 | 3.005 / 2.453 | 2.188 / 2.512 | model | model |
| peaking after trim, N = 10 / 15 (dB) | ≤ 2 | 0.520 / 0.547 | 0.542 / 0.829 | 0.619 / 0.769 | model | model |
| reset release to lock flag, N = 10 / 15 (us) | ≤ 15 | 12.748 / 10.888 | 13.488 / 11.048 | 11.068 / 10.948 | model | model |
| integrated jitter 10 kHz to 25 MHz at 750 MHz, estimate (ps rms) | ≤ 12, stretch 9 | – | 5.10 | – | model and .noise, estimate | model |
| shortest fout/4 period, reset release to lock flag, N = 10 and 15 (MHz) | ≤ 250 | 191.7 | 209.1 | 193.5 | model | model |
| settling run, locked cycles of 125, N = 15 (trim 10 / 7 / 6) | ≥ 20 | 113 | 91 | 63 | schematic detector, model DCO and divider | loop |
| transistor loop, locked cycles of 22, N = 15 (trim 10 / 7 / 6) | ≥ 5 | 10 | 10 | 12 | schematic | loop |
| transistor loop, phase error at the first reference edge that the pump acts on in full, N = 15 (trim 10 / 7 / 6) (ps) | ≥ 300 | 357.2 | 367.7 | 382.1 | schematic | loop |
| static phase error, N = 15 (trim 10 / 7 / 6) (ps) | ± 200 | −0.3 | 4.8 | 12.9 | schematic | loop |
| worst spur at the reference and its sub-harmonics, N = 15 (trim 10 / 7 / 6) (dBc) | ≤ −33 | −44.2 | −42.3 | −43.1 | schematic | loop |
| analog blocks and divider at 750 MHz, trim 7 (mW) | ≤ 18 | – | 8.56 | – | schematic | loop |
| model against transistors, fitted correction a cycle after a phase step, N = 15 (trim 10 / 7 / 6) (%) | ≤ 20 | 5.3 | 9.2 | 12.8 | model and schematic | loop |
| the same at N = 10, trim 6 (%) | ≤ 20 | – | 12.6 | – | model and schematic | loop |
| transistor loop, locked cycles of 22, N = 10, trim 6 | ≥ 5 | – | **2, unmet** | – | schematic | loop |
| static phase error, N = 10, trim 6 (ps) | ± 200 | – | −17.2 | – | schematic | loop |
| worst spur, N = 10, trim 6 (dBc) | ≤ −33 | – | −40.0 | – | schematic | loop |
| logic bench, failed checks | 0 | – | 0 | – | RTL around the twin, each corner's DCO fit | logic |
| logic bench, cases | ≥ 6 | – | 81 | – | RTL around the twin, each corner's DCO fit | logic |
| logic outputs unknown after reset | 0 | – | 0 | – | RTL | logic |
| shortest fout/4 period of the twin over its cases, trim 15 written among them (MHz) | ≤ 250 | 220.3 | 226.6 | 210.9 | RTL around the twin, each corner's DCO fit | logic |
| peak of the ring in acquisition, code and VP together (MHz), printed | – | 965.1 | 1039.5 | 1125.7 | RTL around the twin | logic |

The model bench (`doc/loop_model.rst`) fits the DCO, the pump bit by bit, the filter resistance, the pump's charge near zero skew, the flop's flip skew and the divider's delay on transistors at its corner, and then runs the loop model at N = 10 and 15: a cold start from reset release, stopped at the lock flag, and a 300 ps reference phase step at the lock gain after trim, whose fitted correction a cycle gives the bandwidth and peaking of the loop sampled at the reference. The cells are fitted once a corner and the DCO's coarse codes swept once for both ratios; the fine row and the divider's delay are measured at each. The behavioural PFD's early-side releases and UP release are solved at each corner so that, with the pump model, it meets the cell's charge offset on each side of zero skew and its charge at zero skew at trim 8. The pump trims after trim are 6 to 10 by band group (`rtl/aaric_trim_pkg.sv`, regenerated by `make trims` from the model bench's runs at the three corners on 2026-12-25, whose phase steps start on the integer of their own word and take their offset from short probe runs; the table moved band group 0, which holds the band at ff_n40C_1v89 and N = 10, from trim 4 to 6 and kept every other group) and gave corrections of 0.219 to 0.289 a cycle in the run above. The bandwidth after trim lies 1.188 to 2.005 MHz above the row's 1 MHz and 0.995 to 1.812 MHz below its 4 MHz at the six points:

| Corner, N | bandwidth (MHz) | above 1 MHz | below 4 MHz |
|---|---|---|---|
| ss_125C_1v71, 10 | 2.521 | 1.521 | 1.479 |
| ss_125C_1v71, 15 | 2.551 | 1.551 | 1.449 |
| tt_027C_1v80, 10 | 3.005 | 2.005 | 0.995 |
| tt_027C_1v80, 15 | 2.453 | 1.453 | 1.547 |
| ff_n40C_1v89, 10 | 2.188 | 1.188 | 1.812 |
| ff_n40C_1v89, 15 | 2.512 | 1.512 | 1.488 |

At ff_n40C_1v89 and N = 10 the bandwidth read 2.625 MHz in the run of a07a998 (a clean clone run by hand, see CI time below), 1.947 at trim 4 in the run of fe905a3, and 2.188 here at trim 6, the table's new trim for that band, where `aaric/trims.py` predicted a correction of 0.251 a cycle from the current ratio and the step read 0.219 from a start of 272.0 ps. The DCO fit there picks coarse code 16, whose fine row runs 492.09 to 512.95 MHz, since the coarse codes of both ratios are swept together; the preset word is about 3.8. Until the modulator takes the word, 4.5 fout/4 cycles (36 ns) after it is launched at N = 10, the ring holds the word's integer, here 0.8 of a fine code (1.7 MHz) slow, as the transistor ring in the loop bench does (finding 22 of the design review).

The jitter is an estimate (`doc/jitter_budget.rst`), run at typical alone, where its row stands: its lines were ring 3.36, fine-code quantization 1.59, bang-bang dither 0.37, pump, resistor and VMID 3.43 and reference 0.49 ps rms. The agreement row compares the model with the loop bench's own transistor run on the same step, both recorded from the fifth reference edge, the first on which the pump acts in full once the logic's manual start has enabled it, and fits both records over one window of error with the transistor record's offset fitted free. Until the modulator takes the word, the transistor ring holds the integer of the word in place, with the reference placed against divided edges carried from the open-loop run (`doc/failures/loop-start-integer.rst`). The model's step takes its offset from short probe runs to its first pump cycle, and the row is met at the three corners at N = 15: the transistor loop corrects 0.229, 0.227 and 0.259 of the error a cycle at ss, tt and ff, and the model 0.241, 0.208 and 0.229. At typical and N = 10, now in CI, it reads 12.6% (transistors 0.302, model 0.268), where it read 82.6% (`signoff sim`, 2026-12-24) before the transistor ring held the integer of the word in place; the loop's other rows there are met, but not its locked cycles, 2 against 5, because the settled error steps by up to 25 ps from cycle to cycle at N = 10, at the count's own 25 ps (`lock_n10` in `signoff/pending`). At ff and N = 10, run outside CI at the former table's trim 4 (`signoff sim signoff/aaric.toml loop --corner ff_n40C_1v89 --at ndiv=10`, 2026-12-25), five cycles of the transistor record lay in the common window and the row read 29.2% (transistors 0.239, model 0.185), against the 20% of the rows (`loop_n10` in `signoff/pending`). `doc/failures/model-agreement-fast.rst` gives the attempts.

The logic rows are judged once, as the rows state, and the bench runs each corner's DCO fit inside. Printed by the same bench, not rows: the worst time from reset release to the lock flag of the twin over the cold starts at N = 10 to 15 and three phases is 14.31 us (14.31 at typical, 13.67 at ss_125C_1v71, 13.19 at ff_n40C_1v89), the cold starts with trim 15 written to every band group lock in 10.85 to 11.81 us, a new N relocks in 12.09 to 12.87 us, a restart written in lock relocks in 11.69 to 12.75 us, and the band moves one code each way under drift at every corner with no loss of lock.

The logic's flow runs only to the clock tree (see Timing below), so its rows have no figure. They, the unmet bare-speed row, the unmet locked cycles at N = 10 and every part not built yet are listed in `signoff/pending`, which CI prints. The model-against-cell rows of the behavioural PFD, pump, bias and flop (bench `models_check`, typical only) are met as well. Each block's shortest bench was also run once outside CI at the crossings of the range (slow and cold, fast and hot at low supply, passives against transistors), and every row held there (`doc/crossings.rst`).

Nothing is extracted yet. `doc/tuning_curves.png` and `doc/phase_noise.png` are drawn from the same run (`make plots`); `doc/lock_transient.png` is from the run of bf28f16, before the transistor pump followed the logic's enable.

## Logic

`rtl/aaric_logic.sv` is the whole logic, one block a file, listed in order in `rtl/aaric_logic.f`. Everything is clocked at the reference except the modulator and the fout/4 counter of the search, which run at fout/4, and the divided count of the lock watch, which runs on div; each count is kept in its own domain and handed over once its window closes. The integral path's word is held from its request until the modulator's acknowledge returns. On taking a word the modulator forms the codes of its integer less one, the integer and the integer plus one, and a registered carry selects one of them into `fine_en`, which leaves a register on the same edge as `coarse_en`. The residue is added a nibble a cycle, so each of the modulator's one-cycle loops is a 4-bit sum. After reset the sequencer enables the bias, waits `SETTLE` reference cycles with VP held at mid-rail, and runs the band search; it then releases VP and enables the pump and the integral path, and the lock watch declares lock. The search counts fout/4 at code 0 for 64 cycles, predicts the band from the step per code (register `SEARCH`), and steps by 8, 4, 2, 1 and 1 codes on counts of 32, 32, 32, 64 and 64 cycles, keeping the nearer of the last two codes when the target lies between them. A search that finds code 0 too fast, the top code too slow, or no count at all raises `cal_failed`, and lock is never declared. The integral path starts at the acquiring gain (k = 3), where a reversal counts once three decisions in a row go against the swing; after four it moves to a middle gain (k = 7, halfway to the lock gain rounded up), where every turn counts, and after four more to the lock gain, each change loading the mean of the last two extremes. It moves the band by one code when the fine word leaves 1 to 10, by the fraction of the band group crossed. Lock needs a 64-cycle window of the lock gain with no band move, early decisions within 32 ± 16 and a divided count of 63 to 65. In lock a divided count off by two or more over 256 cycles, or a new N, clears lock and reruns the search; a run of 64 one-sided decisions outside the 128 cycles after a band move clears lock and returns the integral path to the acquiring gain. A band move in lock resumes at the middle gain. The pump trim is taken from the trim table by band group (the top three bits of the band), whose reset values are in `rtl/aaric_trim_pkg.sv`, generated by `aaric/trims.py` from the model bench's phase-step fits at the three corners (`make trims`, `doc/loop_model.rst`). The reset values that come from the DCO (`BAND_750`, `CODES_PER_STEP`, the fractions) are in `rtl/aaric_dco_pkg.sv`, generated by `aaric/twin.py` from the dco bench's code sweep at typical (`make dco-params`); a resized core changes that package only.

### Registers

Writes are taken on a reference edge with `reg_write` high, from the third reference edge after reset release; reads are combinational on `reg_address`. Unused addresses read 0.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | CONTROL | [3:0] N, [4] manual, [5] open_loop, [6] start_locked, [8] restart (write 1, reads 0) | 0x000f | N is taken only with bit 3 set (8 to 15); a new N reruns the search. Manual starts from the preset band and word with no search; open_loop keeps the pump off, VP held and the word frozen; start_locked starts the integral path at the lock gain |
| 1 | STATUS | [0] lock, [1] cal_failed, [2] lock gain, [6:4] sequencer phase (0 off, 1 bias, 2 search, 3 run, 4 failed) | 0x0000 | read only |
| 2 | BAND | [7:0] coarse code | 0 | read only |
| 3 | FINE | [11:0] fine word, 4 integer and 8 fractional bits | 0 | read only |
| 4 | PRESET_BAND | [7:0] | `BAND_750` (82) | band of a manual start |
| 5 | PRESET_FINE | [11:0] | 0x500 (5.0) | fine word of a manual start |
| 6, 7 | TRIMS | four 4-bit pump trims a register, band group 0 in [3:0] of 6 | `TRIM_TABLE`, low and high half | pump current trim of each band group of 32 codes |
| 8 to b | FRACTIONS | two 8-bit fractions a register, group 0 in [7:0] of 8 | from `STEP_IN_FINE` | coarse step in fine cells of each band group, 4 integer and 4 fractional bits |
| c | GAIN | [3:0] k acquiring, [7:4] k in lock, [11:8] reversals a gear | 0x04a3 | integral step is 2^−k of a fine cell; the middle k is (k acquiring + k in lock + 1)/2 |
| d | SEARCH | [9:0] codes for a rise of the all-off frequency, 6.4 bits | `CODES_PER_STEP` (705, 44.07) | the search's prediction |
| e | SETTLE | [7:0] reference cycles of bias settle | 0x10 | |

Every run of the loop takes the pump trim from the table by band group, as the chip does: the model's cold start from the logic's `cp_trim`, and the model's phase step, the settling run and the transistor loop at the table's trim for the band of the run, which the transistor loop checks against the logic's `cp_trim` while the pump acts. The loop bench fits the cells with the pump's near-zero slice at that trim.

### Logic bench

The `logic` bench (`benches/logic.py`) runs `tb/logic_tb.sv` in Icarus around `tb/pll_twin.sv`, an event-driven twin of the loop: the DCO on the period equation with each corner's Tmax, β, β_fine and Kdp (`tests/cases/logic/dco_corners.csv`, generated by `aaric/twin.py` from the dco bench's sweeps at the three corners), the divider, the prescaler, the PFD and pump into the resistor (currents of the pump model at typical), and the sampling flop, with assumed delays of 300 ps for the enables, 400 ps for div and 200 ps for ck4. Its 75 cases are cold starts at N = 10 to 15 at each corner from three starting phases, a manual start from the preset at each corner, a new N in lock, a restart written in lock (lock clears, the search runs again and the loop relocks), a lost lock after a 4% step, a band move in lock under a drift of 15 kHz/us each way (the ring slowing, which moves the band up, and speeding up, which moves it down), two calibrations that can't succeed (a ring three times slower and three times faster than typical), and the registers' access and reset values. Every case prints its checks and its lock time, and a case that fails is listed as a miss. The twin logs the peak of the ring's whole frequency, code and VP together, and the shortest fout/4 period, and every case checks that peak against the frequency to which the divider and prescaler rows are run. `tb/reset_tb.sv` checks that no output is unknown in reset or for 400 cycles after it. The whole bench takes about 50 s on 8 cores.

### Timing

The fout/4 domain must be timed at the ring's peak in acquisition, not at the highest code. After the band search a long UP pulse lifts VP towards I·R, and the ring runs well above the code's own frequency. In the logic bench of the clean-clone run of 5f65515 the whole frequency, code and VP together, peaked at 940.9, 940.5 and 954.2 MHz at ss_125C_1v71, typical and ff_n40C_1v89, against 769.3, 772.1 and 789.6 MHz for the code alone, and the shortest fout/4 period of the twin was 226.3 MHz (ss_125C_1v71); that run's model cold starts peaked at 939.1 MHz over one ring period and 233.4 MHz over one fout/4 period (typical, N = 15). In the run above, whose logic bench also writes trim 15 to every band group while the bias settles, the twin's ring peaked at 965.1, 1039.5 and 1125.7 MHz at the ss_125C_1v71, typical and ff_n40C_1v89 fits, all three in those trim-15 cases (at most 904.0, 907.5 and 932.8 MHz in the others), and its shortest fout/4 period was 220.3, 226.6 and 210.9 MHz; the model's cold starts peaked at 766.8, 867.8 and 773.9 MHz over one ring period and 191.7, 209.1 and 193.5 MHz over one fout/4 period. The twin's VP follows the pump at once, with no ripple capacitor, which is why its peak lies above the model's. The flow times fout/4 at 250 MHz (4.0 ns), and the rows `ck4_peak_model` and `ck4_peak_twin_ss`, `_tt` and `_ff` hold the shortest fout/4 period under it, so the design does not bound the peak. A fout/4 period is four ring periods: the ring's fastest single period over four would read 281 MHz at ff_n40C_1v89 with trim 15, but no four periods in a row run that fast. The flow times div at 125 MHz (8.0 ns), set from the former peak of 954.2 MHz over the smallest ratio that the register takes (8). The logic bench runs N = 10 to 15, where the highest peak of any case over 10 is 112.6 MHz; no case runs N = 8 or 9, which the register takes outside the specification's range, and there the former reckoning no longer holds, since 1125.7 MHz over 8 is 140.7 MHz (`div_clock_low_n` in `signoff/pending`). The reference is timed at 50 MHz.

`make timing` takes the logic through the kit's stock flow for sky130hd to its clock tree, with both corners given to the flow's repair, and then reads the slack of each domain with one Liberty loaded at a time, the slow one (ss, 100 °C, 1.60 V) and the fast one (ff, −40 °C, 1.95 V), with a 5% derate and the clock tree's propagated delays. Crossings are held to one period of the receiving clock by a max delay, since each enters a synchronizer or is a word held until its synchronized toggle takes it, and have no hold check. In the run named above (ns, worst path of each group):

| Domain | Clock | Setup, slow | Hold, slow | Setup, fast | Hold, fast |
|---|---|---|---|---|---|
| reference | ref_clk, 20 ns | 6.664 | 0.666 | 10.155 | 0.204 |
| fout/4 | ck4, 4.0 ns | 0.106 | 0.646 | 2.059 | 0.196 |
| divided | div, 8.0 ns | 3.230 | 0.688 | 6.457 | 0.211 |
| crossings | max delay of the receiving period | 0.371 | – | 2.951 | – |
| resets | recovery and removal in each domain | 1.851 | 0.244 | 3.189 | 0.158 |

The ck4 setup path is the search's fout/4 counter. The modulator's own loops are 4-bit sums, and its carry leaves through a registered three-way select. The modulator takes the fraction of a new word one edge before its integer and band, on the first stage of the synchronizer of req, so that the fraction's carries leave with the new integer. A first stage that settles late in its cycle can leave the twenty fraction registers part loaded, but the next edge loads the fraction again, since ack still differs from that stage, so a part load lasts one fout/4 cycle and moves at most one carry, a fine code for one cycle. `sdm_tb` toggles req in the time step of a modulator edge and just after one, writes a part load into the fraction registers after the first load, and checks that the next edge replaces it, that the word is then taken whole and that its mean over 4096 cycles holds. The routed flow and its rows come later and reuse `flow/aaric_logic.sdc`.

## Building and testing

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenVAF, OpenROAD with its stock flow under `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. `signoff` judges every row of the specification on the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the Verilog-A DCO and the logic for d_cosim, and synthesises the logic |
| `make rtl-test` | Icarus unit benches of the integral path and the modulator |
| `make synth-check` | synthesises `aaric_logic` with Yosys as a check that it is synthesisable (part of `make`) |
| `make dco-params DCO_RUN=... RUN_NAME=...` | regenerates `rtl/aaric_dco_pkg.sv` and the twin's corners from a dco run at the three corners |
| `make trims RUN_NAME=...` | runs the `model` bench at the three corners, N = 10 and 15 (about 50 CPU-minutes), and regenerates the trim table `rtl/aaric_trim_pkg.sv` from its fits |
| `make timing` | takes `aaric_logic` through the kit's stock OpenROAD flow to its clock tree (`flow/config.mk`, `flow/aaric_logic.sdc`) and prints each domain's setup and hold slack with the slow and the fast Liberty (`flow/timing.tcl`); it fails on a negative slack or a group with no path |
| `make test` | pytest, the unit benches, `make timing`, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |
| `make sim` | the transistor loop at typical and its lock transient in `doc/lock_transient.png` |
| `make bringup` | the bring-up ladder at typical, one block more on transistors at each step (results in `doc/bringup.rst`) |
| `make plots` | the tuning curves in `doc/tuning_curves.png` and the phase noise by source in `doc/phase_noise.png`, from the runs that `make test` leaves behind |

`.ci/run` installs make and rsync where they are missing and the Python packages, checks that the tools are there, then runs `make test`.

### CI time

In the run above `.ci/run` took 59.7 minutes on 8 cores (3581 s): about 2 minutes to build, test the units and run `make timing`, 44.2 for the rows (signoff's spec check, 2649 s) and 13.7 for the three planted faults (821 s). `/usr/bin/time` over the whole of `.ci/run` counted 19680 s of user and 188 s of system time in its child processes, 331 CPU-minutes, so a machine of 2 cores would need at least 166 minutes. Both are over the 45 minutes and 240 CPU-minutes that CI must keep (200 is the aim), and the 2-core figure is over the 120 minutes after which a landing is refused, so `ci_time` stays in `signoff/pending`. On 8 cores the run is inside the 120 minutes. Two clean clones before it, of b343c7d and 90d8056, which differ from 75df046 in `signoff/pending` and the documents alone, read every row the same (rows in 3162 and 2949 s); each ended its rows in SIGNOFF FAIL, because `lock_n10` was not yet listed under its key, and each was stopped by hand in its faults.

- Rows. signoff starts the runs in the order of the rows. The `loop` bench's four runs started 8 to 13 minutes after the first run (480 to 762 s), behind the `dco`, `buffer` and `model` runs, and took 1546 to 2123 s: the DCO fit at the run's N, then the settling run beside the open-loop run and the cell fit (156 to 346 s each), then the transistor run of 22 reference periods at 48.5 to 67.6 s a period (1067 to 1487 s) with the model's phase step beside it. The last, at ff_n40C_1v89, ended 44.2 minutes after the first run, with the rows.
- Faults. A fault reruns its row at every corner, with the cores shared among the faults. The pump fault's three model runs went two at a time (two of 767 and 1020 s of CPU, then 864 s at ff_n40C_1v89), 820 s in all; the divider's fault took 51 s a run and the logic's 146 s.

Each Python bench prints `cpu_s`, the CPU time of its own process and of its child processes (ngspice, Icarus and the compilers). The decks run one ngspice thread each, so their time is the span from the start of the run to its last file, read from the run folder, an upper bound on a shared machine; the rows below add to 335 CPU-minutes against the 331 that `/usr/bin/time` counted. The wall time is that of the bench's longest run in the run above, and each time-out is at least twice it.

| Bench | Runs in CI | CPU-minutes | Run of fe905a3 | Longest run (s) | Time-out (min) | Source of the time |
|---|---|---|---|---|---|---|
| loop | 4 (3 in the run of fe905a3) | 125.0 (N = 15: 98.4) | 103.0 | 2123 | 90 | `cpu_s` |
| model | 3 | 44.1 | 49.6 | 963 | 50 | `cpu_s` |
| dco | 3 | 39.3 | 41.1 | 863 | 40 | `cpu_s` |
| buffer | 11 (typical and 10 samples) | 22.2 | 24.1 | 395 | 30 | `cpu_s` |
| divider | 3 | 16.6 | 21.5 | 414 | 30 | run span |
| vmid | 3 | 6.8 | 6.6 | 143 | 30 | run span |
| logic | 1 | 6.8 | 5.7 | 145 | 30 | `cpu_s` |
| models_check | 1 | 6.3 | 6.6 | 246 | 30 | `cpu_s` |
| prescaler | 3 | 4.7 | 5.0 | 109 | 30 | run span |
| dco_sizing | 1 | 3.8 | 4.0 | 230 | 30 | `cpu_s` |
| offset | 3 | 3.5 | 3.8 | 74 | 30 | `cpu_s` |
| faults: pump (3 model runs), logic, divider (3 runs) | | 44.2, 8.8, 2.5 | 45.1, 7.8, 2.8 | 567 | as their benches | `cpu_s`, run span |
| whole `.ci/run` | | 331.1 | 320.0 | 3581 | | `/usr/bin/time` |

The `loop` bench now runs a fourth point, typical at N = 10, for its rows there, 26.6 CPU-minutes and about 31 minutes of wall time beside the other three; without it the bench took 98.4 CPU-minutes, against 103.0. The model bench, whose deck now bridges each of the logic's lines alone, took 44.1 CPU-minutes against 49.6. What is left cannot come under 240 CPU-minutes on this machine under the same rules: the four transistor loops run 27 reference periods each (the open-loop run to the fifth edge and the 22 of the closed run, which its step response, lock count and 12-period spur window need), about 87 CPU-minutes of the `loop` bench's 125 (their wall times, on one thread each), its fits, settling, open-loop and model runs about 38 more, the model and its fault 88, the sweeps of the `dco` bench (about 80 codes a corner on the whole matrix) 39, and the buffer's eleven runs and the decks 71 beside them. Each ngspice run of `dco_core` holds about 1.34 GB and the whole PLL 1.57 GB; the largest process of the run above held 1.58 GB.

The attempts, each a clean clone on 8 cores: 125c897, 51 minutes and 297 CPU-minutes; bbdacf5, with results shared between benches, 48 and 278; c1cbbb5, with the store removed and ngspice's device bypass, 50.6 and 285, failed at ff_n40C_1v89 in the model bench; 0cdd2cc, rows in 47.3 minutes, then a fault run stalled on the divider line's breakpoints and the run was stopped 27 minutes into the faults; fe905a3, 61 and 320; b44666c, the same code, 51.8 and 265; 75df046, with the loop at N = 10 added, the run above, 59.7 and 331.

What changed against the run of fe905a3, with no row, corner, sample or fault removed:

- The transistor loop, its settling run and the loop bench's model step run at the table's trim for the band of the run (they held trim 8), and the loop bench's cell fit makes its near-zero slice at that trim.
- The loop bench runs at typical and N = 10 too, with the rows `agreement_n10`, `lock_n10`, `spur_n10` and `static_error_n10`.
- The model deck bridges each of the logic's 276 lines into the analog deck alone, where it bridged them 32 at a time: a cold start at typical and N = 15 wrote the same waveforms byte for byte and took 125.5 s against 131.6 (by hand, 2026-12-25; `doc/loop_model.rst`).
- The trim table's band group 0 takes trim 6 where it took 4 (`make trims`, 2026-12-25).
- The logic bench runs six more cases, cold starts with trim 15 written to every band group, and prints the twin's shortest fout/4 period for its rows.

What changed before, between the runs of a07a998 and fe905a3, with no row, corner, sample or fault removed:

- No results are shared. `aaric/shared.py` and the `settle` bench are gone: the settling rows read the `loop` bench's own settling run (`loop.settle_locked_cycles`), and the model rows of both ratios come from one `model` run a corner, which fits the cells once, sweeps the DCO's coarse codes once for both targets, fits the divider's delay at each N, and runs the model at N = 10 and 15 side by side. The `loop` bench makes its own DCO fit at its N and its own cell fit at the table's trim for its band, from the pump's near-zero slice, without the bit-by-bit pump deck that only the model's trim table needs.
- The model's cold starts and the settling runs take a time step of 80 ps (50 a cycle of fout/4 at the flow's 250 MHz ck4 clock); the phase steps, whose fitted correction sets the bandwidth rows and the agreement, keep 50 steps a DCO cycle (`doc/loop_model.rst`). The model's ring makes no waveform at fout: its edges are the whole cycles of its phase.
- The open-loop run stops at 45 ns, and where the word's integer in place differs from the open-loop run's, the reference is placed against divided edges carried from that run rather than from a second open-loop run (`doc/failures/loop-start-integer.rst`).
- The divider deck's frequency searches count 4 periods a run (its 750 MHz figures keep 8), and the vmid deck steps 50 ps where it stepped 20.
- The model's divider delay line is matched at both ends. Open at its end, it multiplied ngspice's breakpoints until runs stalled on steps of 1e-17 s: a cold start at ff, N = 10 took 959 s in the run of 0cdd2cc, and one under the pump fault 1831 s (`doc/failures/model-line-breakpoints.rst`).
- ngspice's device bypass (`options = "bypass=1"`), tried in the run of c1cbbb5, is not used: it cut the benches' time by 11 to 20% but bent the pump's charge at ff_n40C_1v89, and the model bench failed there.

Tried and not kept (each by hand with `signoff sim` or on a bench's own decks, 2026-12-23 to 2026-12-25):

- `set xtrtol=7` in the transistor decks: the closed run took 35% less time, but the static error read 53 ps, the spur −39.5 dBc and the frequency in place 1.7 MHz lower at typical.
- The buffer at 50 time steps a cycle read the duty 0.03 to 0.09 points low, and 100 steps saved no time, so it keeps 150.
- The dco bench at one ring cycle a code read the fine span 3.9% and every cell on 0.4% high.
- Softer ck4 edges in the DCO model saved 11% and raised the settled phase noise; a model step of 160 ps read a settled rms error of 18.8 ps.
- No RC on the enable lines saved no time.
- ngspice's Sparse solver for the behavioural decks stalled as KLU did on the pump fault's cold start, and a line with breakpoint thresholds of 10 (`rel=10 abs=10`) moved the phase step's record by up to 11 ps a cycle.
- The ring's stage counts in the model deck as one B-source sum of the enable lines each (a G-element sum): the model bench at typical took 6.6% less time, but its figures moved through the sum's rounding, the bandwidth at N = 10 to 2.855 MHz against 3.005 and the lock time at N = 10 to 12.088 us against 13.488 (`signoff sim`, 2026-12-25).

The figures of every row in the run of fe905a3 and in the run above, side by side (the values that `signoff` wrote to `build/signoff/aaric/spec/values.csv`; a range is that of the buffer's 10 samples or of the offset's two trims):

| Row | ss_125C_1v71, fe905a3 / 75df046 | tt_027C_1v80, fe905a3 / 75df046 | ff_n40C_1v89, fe905a3 / 75df046 |
|---|---|---|---|
| dco_low | 187.0 / 187.0 | 261.66 / 261.66 | 360.45 / 360.45 |
| dco_high | 1237.66 / 1237.66 | 1669.68 / 1669.68 | 2280.63 / 2280.63 |
| fine_span | 1.982 / 1.982 | 2.111 / 2.111 | 2.237 / 2.237 |
| duty | – | 49.728 to 51.003 / 49.728 to 51.003 | – |
| bandwidth_n10 | 2.521 / 2.521 | 3.005 / 3.005 | 1.947 / 2.188 |
| bandwidth_n15 | 2.551 / 2.551 | 2.453 / 2.453 | 2.512 / 2.512 |
| peaking_n10 | 0.52 / 0.52 | 0.542 / 0.542 | 0.872 / 0.619 |
| peaking_n15 | 0.547 / 0.547 | 0.829 / 0.829 | 0.769 / 0.769 |
| lock_time_n10 | 12.168 / 12.748 | 13.488 / 13.488 | 11.208 / 11.068 |
| lock_time_n15 | 11.008 / 10.888 | 11.048 / 11.048 | 10.888 / 10.948 |
| jitter | – | 5.1 / 5.1 | – |
| jitter_stretch | – | 5.1 / 5.1 | – |
| lock_typical | – | 9.0 / 10.0 | – |
| lock_corners | 10.0 / 10.0 | 9.0 / 10.0 | 12.0 / 12.0 |
| lock_start | 368.3 / 357.2 | 362.1 / 367.7 | 360.9 / 382.1 |
| settle_corners | 111.0 / 113.0 | 67.0 / 91.0 | 61.0 / 63.0 |
| spur | -46.0 / -44.2 | -43.9 / -42.3 | -44.6 / -43.1 |
| static_error | 1.3 / -0.3 | 3.1 / 4.8 | 7.0 / 12.9 |
| power | – | 8.583 / 8.561 | – |
| agreement | 7.0 / 5.3 | 9.4 / 9.2 | 11.3 / 12.8 |
| logic_bench | – | 0.0 / 0.0 | – |
| logic_cases | – | 75.0 / 81.0 | – |
| logic_reset | – | 0.0 / 0.0 | – |
| dco_step | 4.511 / 4.511 | 6.312 / 6.312 | 9.038 / 9.038 |
| dco_kdp | – | 0.4203 / 0.4203 | – |
| dco_power | – | 7.636 / 7.636 | – |
| div_ratio_n10 | 10.0 / 10.0 | 10.0 / 10.0 | 10.0 / 10.0 |
| div_ratio_n15 | 15.0 / 15.0 | 15.0 / 15.0 | 15.0 / 15.0 |
| div_duty | 46.5779 / 46.5779 | 46.66 / 46.66 | 46.6588 / 46.6588 |
| div_fmax | 1.54167 / 1.54167 | 1.53125 / 1.53125 | 1.6 / 1.6 |
| div_power | – | 0.0746697 / 0.0746697 | – |
| presc_ratio | 4.0 / 4.0 | 4.0 / 4.0 | 4.0 / 4.0 |
| presc_ratio_top | 4.0 / 4.0 | 4.0 / 4.0 | 4.0 / 4.0 |
| presc_duty | 49.9408 / 49.9408 | 50.0441 / 50.0441 | 50.0159 / 50.0159 |
| presc_duty_top | 49.8637 / 49.8637 | 50.1122 / 50.1122 | 50.0362 / 50.0362 |
| presc_fmax | 2.54167 / 2.54167 | 2.3125 / 2.3125 | 2.275 / 2.275 |
| presc_power | – | 0.0326364 / 0.0326364 | – |
| buffer_power | – | 0.2144 / 0.2144 | – |
| offset | -6.45 to -0.07 / -6.45 to -0.07 | -4.42 to -4.05 / -4.42 to -4.05 | -9.71 to -4.89 / -9.71 to -4.89 |
| vmid_step | 2.0171 / 2.0171 | 2.61473 / 2.61473 | 3.49447 / 3.49447 |
| vmid_enable | 0.541001 / 0.541001 | 0.535446 / 0.535446 | 0.576274 / 0.576274 |
| vmid_settle | 2.2 / 2.2 | 2.1 / 2.1 | 1.95 / 1.95 |
| vmid_enable_settle | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| pump_model_charge | – | -4.21 / -4.21 | – |
| pfd_model_charge | – | -3.42 / -3.42 | – |
| bias_model_charge | – | -0.25 / -0.25 | – |
| chain_charge | – | 5.13 / 5.13 | – |
| reset_pulse | – | 9.65 / 9.65 | – |
| flop_decision | – | 1.0 / 1.0 | – |
| dco_bare_high | 1435.3 / 1435.3 | – | – |
| agreement_n10 | – | – / 12.6 | – |
| lock_n10 | – | – / 2.0 | – |
| spur_n10 | – | – / -40.0 | – |
| static_error_n10 | – | – / -17.2 | – |
| ck4_peak_model | – / 191.7 | – / 209.1 | – / 193.5 |
| ck4_peak_twin_ss | – | – / 220.3 | – |
| ck4_peak_twin_tt | – | – / 226.6 | – |
| ck4_peak_twin_ff | – | – / 210.9 | – |

The rows of the block benches, the DCO, the jitter and the logic read the same. The loop's rows moved with its trim, 8 before and now the table's 10, 7 and 6 at ss_125C_1v71, typical and ff_n40C_1v89, each within its row. The model's rows moved at ff_n40C_1v89 and N = 10, whose band took trim 6 where it took 4 (bandwidth 1.947 to 2.188 MHz, peaking 0.872 to 0.619 dB), and in the lock times of the cold starts that pass through band group 0 in the search (12.168 to 12.748 us at ss_125C_1v71 and N = 10, the others by 0.06 to 0.14 us). The loop's figures move with changes that barely reach it: `signoff sim` of the loop bench at the table's trims before band group 0 moved (2026-12-25), whose decks differ from this run's only in the trim lines' value over the first nanoseconds, read the agreement 1.9, 9.2 and 15.5% where this run read 5.3, 9.2 and 12.8%, the spur −43.2, −42.3 and −40.4 dBc where it read −44.2, −42.3 and −43.1, and at typical and N = 10 6.6% and 9 locked cycles where it read 12.6% and 2. That spread is the noise of these figures. Every row that was met before is met; `lock_n10` is new and unmet.

## Layout

| Folder | Holds |
|---|---|
| xschem | leaf cells and the xschemrc |
| spice | hand-written levels above the leaves (dco_core, divider, detector, aaric_pll) |
| rtl, tb | the logic, its unit benches, the logic bench with its twin of the loop, and the reset test |
| flow | the stock flow's configuration and constraints of the logic, and its timing script |
| model | the Verilog-A DCO, the behavioural PFD, pump, bias and flop, and the d_cosim top, which runs aaric_logic from a preset or from reset |
| benches | ngspice decks and the bench scripts that signoff runs |
| aaric | Python measurements, DCO and block fits, loop and model runs, the sampled-loop response, the jitter budget and the generators of the logic's packages |
| signoff | configuration, copy of the locked limits, pending list |
| tests | pytest cases and their inputs |
| doc | design notes (DCO sizing, loop model, jitter budget, crossings, bring-up), the review table, the failure notes and the plots |
