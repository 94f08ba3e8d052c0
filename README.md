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

The figures below come from one run of `.ci/run` on a clean clone of commit bbdacf5 on 2026-12-24 (`signoff run signoff/aaric.toml` and `make timing` inside `make test`, logs in `build/signoff/aaric` and `build/flow`), which took 48 minutes (2884 s) and ended in SIGNOFF OPEN: every item that failed stands in `signoff/pending`, which holds the bare-speed row, the flow's rows and the parts not built yet. The three planted faults were all caught: the inverted search comparison failed the logic bench (126 failed checks), pump trim bits 1 and 3 crossed in the pump's schematic put the models check's pump charge 144.3% off at typical, and the divider's middle and last ratio bits crossed divided by 12 at N = 10 at every corner. Every analog figure is from the schematic, with junction areas and estimated wire loads. The settling run has the behavioural DCO and divider, and the model every block behavioural and fitted at its corner; both, and the transistor loop, co-simulate the whole logic (`aaric_logic`) in d_cosim. The logic figures are from Icarus, around the event-driven twin of the loop. A dash marks a corner at which the row does not hold. The loop rows run at N = 15 (750 MHz), and the model rows at N = 10 and 15.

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
| VMID step for a lone pump pulse or pair (mV) | ≤ 5 | 2.02 | 2.62 | 3.51 | schematic | vmid |
| closed-loop bandwidth after trim, N = 10 / 15 (MHz) | 1 to 4 | 2.745 / 2.735 | 2.841 / 2.638 | 2.625 / 2.529 | model | model |
| peaking after trim, N = 10 / 15 (dB) | ≤ 2 | 0.496 / 0.619 | 0.519 / 0.803 | 0.853 / 0.802 | model | model |
| reset release to lock flag, N = 10 / 15 (us) | ≤ 15 | 11.188 / 11.008 | 11.168 / 12.208 | 11.328 / 10.648 | model | model |
| integrated jitter 10 kHz to 25 MHz at 750 MHz, estimate (ps rms) | ≤ 12, stretch 9 | – | 4.87 | – | model and .noise, estimate | model |
| settling run, locked cycles of 125 | ≥ 20 | 112 | 60 | 63 | schematic detector, model DCO and divider | settle |
| transistor loop, locked cycles of 22 | ≥ 5 | 10 | 10 | 11 | schematic | loop |
| transistor loop, phase error at the first reference edge that the pump acts on in full (ps) | ≥ 300 | 359.4 | 349.4 | 349.3 | schematic | loop |
| static phase error (ps) | ± 200 | −9.9 | −1.8 | 8.1 | schematic | loop |
| worst spur at the reference and its sub-harmonics (dBc) | ≤ −33 | −45.5 | −47.7 | −45.4 | schematic | loop |
| analog blocks and divider at 750 MHz (mW) | ≤ 18 | – | 8.58 | – | schematic | loop |
| model against transistors, fitted correction a cycle after a phase step (%) | ≤ 20 | 9.2 | 14.5 | 6.0 | model and schematic | loop |
| logic bench, failed checks | 0 | – | 0 | – | RTL around the twin, each corner's DCO fit | logic |
| logic bench, cases | ≥ 6 | – | 75 | – | RTL around the twin, each corner's DCO fit | logic |
| logic outputs unknown after reset | 0 | – | 0 | – | RTL | logic |
| peak of the ring in acquisition, code and VP together (MHz), printed | – | 904.0 | 907.5 | 932.8 | RTL around the twin | logic |

The model bench (`doc/loop_model.rst`) fits the DCO, the pump bit by bit, the filter resistance, the pump's charge near zero skew, the flop's flip skew and the divider's delay on transistors at its corner, and then runs the loop model twice: a cold start from reset release, stopped at the lock flag, and a 300 ps reference phase step at the lock gain after trim, whose fitted correction a cycle gives the bandwidth and peaking of the loop sampled at the reference. The behavioural PFD's early-side releases and UP release are solved at each corner so that, with the pump model, it meets the cell's charge offset on each side of zero skew and its charge at zero skew at trim 8. The pump trims after trim were 4 to 10 by band group (`rtl/aaric_trim_pkg.sv`, regenerated by `make trims` from the model with that fit, before the phase step took its offset from short probe runs) and gave corrections of 0.241 to 0.277 a cycle in the run above. The bandwidth after trim lies 1.529 to 1.841 MHz above the row's 1 MHz and 1.159 to 1.471 MHz below its 4 MHz at the six points:

| Corner, N | bandwidth (MHz) | above 1 MHz | below 4 MHz |
|---|---|---|---|
| ss_125C_1v71, 10 | 2.745 | 1.745 | 1.255 |
| ss_125C_1v71, 15 | 2.735 | 1.735 | 1.265 |
| tt_027C_1v80, 10 | 2.841 | 1.841 | 1.159 |
| tt_027C_1v80, 15 | 2.638 | 1.638 | 1.362 |
| ff_n40C_1v89, 10 | 2.625 | 1.625 | 1.375 |
| ff_n40C_1v89, 15 | 2.529 | 1.529 | 1.471 |

The jitter is an estimate (`doc/jitter_budget.rst`), run at typical alone, where its row stands: its lines were ring 3.21, fine-code quantization 1.51, bang-bang dither 0.32, pump, resistor and VMID 3.29 and reference 0.51 ps rms. The agreement row compares the model with the loop bench's own transistor run on the same step, both recorded from the fifth reference edge, the first on which the pump acts in full once the logic's manual start has enabled it, and fits both records over one window of error with the transistor record's offset fitted free. The model's step takes its offset from short probe runs to its first pump cycle, so it starts within 15 ps of the transistor run, and it is met at the three corners: the transistor loop corrects 0.230, 0.306 and 0.343 of the error a cycle at ss, tt and ff, and the model 0.211, 0.267 and 0.324. In the run of 125c897, before the probes, the model at ff first started 33 ps short of the transistor run and ran again from its start, and the row read 9.2, 9.0 and 20.4%. Run outside CI at typical and N = 10 (`signoff sim signoff/aaric.toml loop --corner tt_027C_1v80 --at ndiv=10`), the row read 83.3% before the probes (2026-12-23) and 82.6% with them (2026-12-24): the transistor loop corrected 0.615 a cycle and the model 0.337, so the model's loop gain at N = 10 is the cause left there. At ff and N = 10 (`signoff sim` by hand, 2026-12-24, with the probes) the bench failed, because only two cycles of the transistor record, which started at 288 ps, lay in the common window of 44 to 245 ps, too few for the fit. `doc/failures/model-agreement-fast.rst` gives the five attempts.

The logic rows are judged once, as the rows state, and the bench runs each corner's DCO fit inside. Printed by the same bench, not rows: the worst time from reset release to the lock flag of the twin over the cold starts at N = 10 to 15 and three phases is 14.31 us (14.31 at typical, 13.67 at ss_125C_1v71, 13.45 at ff_n40C_1v89), a new N relocks in 11.0 to 12.9 us, a restart written in lock relocks in 11.7 to 12.8 us, and the band moves one code each way under drift at every corner with no loss of lock.

The logic's flow runs only to the clock tree (see Timing below), so its rows have no figure. They, the unmet bare-speed row and every part not built yet are listed in `signoff/pending`, which CI prints. The model-against-cell rows of the behavioural PFD, pump, bias and flop (bench `models_check`, typical only) are met as well. Each block's shortest bench was also run once outside CI at the crossings of the range (slow and cold, fast and hot at low supply, passives against transistors), and every row held there (`doc/crossings.rst`).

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
| 6, 7 | TRIMS | four 4-bit pump trims a register, band group 0 in [3:0] of 6 | 0xa975, 0xdddd | pump current trim of each band group of 32 codes |
| 8 to b | FRACTIONS | two 8-bit fractions a register, group 0 in [7:0] of 8 | from `STEP_IN_FINE` | coarse step in fine cells of each band group, 4 integer and 4 fractional bits |
| c | GAIN | [3:0] k acquiring, [7:4] k in lock, [11:8] reversals a gear | 0x04a3 | integral step is 2^−k of a fine cell; the middle k is (k acquiring + k in lock + 1)/2 |
| d | SEARCH | [9:0] codes for a rise of the all-off frequency, 6.4 bits | `CODES_PER_STEP` (705, 44.07) | the search's prediction |
| e | SETTLE | [7:0] reference cycles of bias settle | 0x10 | |

The transistor loop and settling runs hold every trim at 8, the trim at which their rows were first met; the model runs take the table.

### Logic bench

The `logic` bench (`benches/logic.py`) runs `tb/logic_tb.sv` in Icarus around `tb/pll_twin.sv`, an event-driven twin of the loop: the DCO on the period equation with each corner's Tmax, β, β_fine and Kdp (`tests/cases/logic/dco_corners.csv`, generated by `aaric/twin.py` from the dco bench's sweeps at the three corners), the divider, the prescaler, the PFD and pump into the resistor (currents of the pump model at typical), and the sampling flop, with assumed delays of 300 ps for the enables, 400 ps for div and 200 ps for ck4. Its 75 cases are cold starts at N = 10 to 15 at each corner from three starting phases, a manual start from the preset at each corner, a new N in lock, a restart written in lock (lock clears, the search runs again and the loop relocks), a lost lock after a 4% step, a band move in lock under a drift of 15 kHz/us each way (the ring slowing, which moves the band up, and speeding up, which moves it down), two calibrations that can't succeed (a ring three times slower and three times faster than typical), and the registers' access and reset values. Every case prints its checks and its lock time, and a case that fails is listed as a miss. The twin logs the peak of the ring's whole frequency, code and VP together, and the shortest fout/4 period, and every case checks that peak against the frequency to which the divider and prescaler rows are run. `tb/reset_tb.sv` checks that no output is unknown in reset or for 400 cycles after it. The whole bench takes about 50 s on 8 cores.

### Timing

The fout/4 domain must be timed at the ring's peak in acquisition, not at the highest code. After the band search a long UP pulse lifts VP towards I·R, and the ring runs well above the code's own frequency. In the logic bench of the clean-clone run of 5f65515 the whole frequency, code and VP together, peaked at 940.9, 940.5 and 954.2 MHz at ss_125C_1v71, typical and ff_n40C_1v89, against 769.3, 772.1 and 789.6 MHz for the code alone, and the shortest fout/4 period of the twin was 226.3 MHz (ss_125C_1v71); that run's model cold starts peaked at 939.1 MHz over one ring period and 233.4 MHz over one fout/4 period (typical, N = 15). With the lower trims of the present table the run above read 904.0, 907.5 and 932.8 MHz in the twin, with a shortest fout/4 period of 226.6 MHz, and 887.1 and 213.6 MHz in the model's cold starts. The twin's VP follows the pump at once, with no ripple capacitor, which is why its peak lies above the model's at typical. The design does not bound the peak, so the flow times fout/4 at 250 MHz (4.0 ns), above 954.2 MHz over four, div at 125 MHz (8.0 ns), that peak over the smallest ratio the register takes (8), and the reference at 50 MHz.

`make timing` takes the logic through the kit's stock flow for sky130hd to its clock tree, with both corners given to the flow's repair, and then reads the slack of each domain with one Liberty loaded at a time, the slow one (ss, 100 °C, 1.60 V) and the fast one (ff, −40 °C, 1.95 V), with a 5% derate and the clock tree's propagated delays. Crossings are held to one period of the receiving clock by a max delay, since each enters a synchronizer or is a word held until its synchronized toggle takes it, and have no hold check. In the run named above (ns, worst path of each group):

| Domain | Clock | Setup, slow | Hold, slow | Setup, fast | Hold, fast |
|---|---|---|---|---|---|
| reference | ref_clk, 20 ns | 6.664 | 0.666 | 10.155 | 0.204 |
| fout/4 | ck4, 4.0 ns | 0.106 | 0.646 | 2.059 | 0.196 |
| divided | div, 8.0 ns | 3.230 | 0.688 | 6.457 | 0.211 |
| crossings | max delay of the receiving period | 0.371 | – | 2.951 | – |
| resets | recovery and removal in each domain | 1.851 | 0.244 | 3.189 | 0.158 |

The ck4 setup path is the search's fout/4 counter. The modulator's own loops are 4-bit sums, and its carry leaves through a registered three-way select. The routed flow and its rows come later and reuse `flow/aaric_logic.sdc`.

## Building and testing

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenVAF, OpenROAD with its stock flow under `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. `signoff` judges every row of the specification on the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the Verilog-A DCO and the logic for d_cosim, and synthesises the logic |
| `make rtl-test` | Icarus unit benches of the integral path and the modulator |
| `make synth-check` | synthesises `aaric_logic` with Yosys as a check that it is synthesisable (part of `make`) |
| `make dco-params DCO_RUN=... RUN_NAME=...` | regenerates `rtl/aaric_dco_pkg.sv` and the twin's corners from a dco run at the three corners |
| `make trims RUN_NAME=...` | runs the `model` bench at the three corners, N = 10 and 15 (about 70 CPU-minutes), and regenerates the trim table `rtl/aaric_trim_pkg.sv` from its fits |
| `make timing` | takes `aaric_logic` through the kit's stock OpenROAD flow to its clock tree (`flow/config.mk`, `flow/aaric_logic.sdc`) and prints each domain's setup and hold slack with the slow and the fast Liberty (`flow/timing.tcl`); it fails on a negative slack or a group with no path |
| `make test` | pytest, the unit benches, `make timing`, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |
| `make sim` | the transistor loop at typical and its lock transient in `doc/lock_transient.png` |
| `make bringup` | the bring-up ladder at typical, one block more on transistors at each step (results in `doc/bringup.rst`) |
| `make plots` | the tuning curves in `doc/tuning_curves.png` and the phase noise by source in `doc/phase_noise.png`, from the runs that `make test` leaves behind |

`.ci/run` installs make and rsync where they are missing and the Python packages, checks that the tools are there, then runs `make test`. In the run above it took 48 minutes on 8 cores (2884 s): 2 minutes to build, test the units and run `make timing`, 42 for the rows (signoff's spec check, 2505 s) and 4.4 for the three planted faults (265 s). `/usr/bin/time` over the whole of `.ci/run` counted 16423 s of user and 264 s of system time in its child processes, 278 CPU-minutes, so a machine of 2 cores would need at least 139 minutes. Both are over the 45 minutes and 200 CPU-minutes that CI must keep (`ci_time` in `signoff/pending`), and the 2-core figure is over the 120 minutes after which a landing is refused. The run of 125c897 took 51 minutes and 297 CPU-minutes, and that of 5f65515 91 minutes and about 482.

- Shared results. The DCO fit at a corner's target, the fit of the PFD, pump and flop cells, and the settling run are simulated once in a signoff run, by the first bench run that asks for them, and taken by the others (`aaric/shared.py`), so the `settle` bench takes the `loop` bench's settling run, and the `loop` bench the `model` bench's fits. A result is kept under a digest of the corner's model header and cell netlist (less their comment lines and N), the project's sources and the values it was made from, in `shared/` of the signoff run's folder, which signoff empties at each run. A run that finds another making the same result waits for it, and the log names the run folder that simulated it. The divider's delay is fitted in each run, at its own N.
- Rows. signoff starts the runs in the order of the rows. The `loop` bench's three corners started 9, 12 and 15 minutes after the first run, behind the `dco`, `buffer` and `model` runs, and took 24.5 to 27.3 minutes: the settling run beside the open-loop run (6.5 to 8 minutes), then the transistor run of 22 reference periods at 47.6 to 54.6 s a period, the machine running 13 processes on its 8 cores, and the model's phase step. The last ended 42 minutes after the first run, with the rows.
- Faults. Each runs the shortest bench that shows it. The divider deck runs N = 10 first and stops when a ratio miscounts at 750 MHz, so the divider's fault takes one ratio run at each corner in place of both frequency searches.

Each Python bench prints `cpu_s`, the CPU time of its own process and of its child processes (ngspice, Icarus and the compilers); in the run of 125c897 it held the child processes alone. A result that one run simulates for others counts in that run. The decks run one ngspice thread each, so their time is the span from the start of the run to its log, read from the run folder's files; that is an upper bound, since the machine was shared.

| Bench | Runs in CI | CPU-minutes, all runs | Run of 125c897 | Source of the time |
|---|---|---|---|---|
| loop | 3 | 87.5 | 93.7 | `cpu_s` |
| model | 6 | 66.5 | 66.3 | `cpu_s` |
| dco | 3 | 34.9 | 30.6 | `cpu_s` (50 steps a DCO cycle) |
| buffer | 11 (typical and 10 samples) | 19.9 | 18.4 | `cpu_s` |
| divider | 3 | 19.5 | 18.5 | run span |
| vmid | 3 | 11.8 | 10.4 | run span |
| models_check, dco_sizing | 1 each | 8.4 | 7.7 | `cpu_s` |
| logic | 1 | 6.1 | 5.5 | `cpu_s` |
| prescaler | 3 | 4.9 | 4.2 | run span |
| offset | 3 | 3.4 | 3.1 | `cpu_s` |
| settle | 3 | 0.1 | 19.2 | `cpu_s` (the settling runs count in `loop`) |
| faults: divider 3 runs, models check 1, logic 1 | | 6.9 | 10.5 | run span |
| build, pytest, unit benches, `make timing`, and what the run spans leave out | | about 8 | about 9 | the whole less the rows above |
| whole `.ci/run` | | 278.1 | 297.2 | `/usr/bin/time` |

The results shared above no longer repeat about 4300 s of ngspice time (two DCO fits, two cell fits and one settling run a corner, as their logs timed them in the run of 125c897), yet the whole fell by only 19 CPU-minutes. The benches that did not change took 5 to 14% more CPU time than in the run of 125c897 (`dco` 14%, `vmid` 13%, `logic` 11%, `buffer` 8%, `divider` 5%), and their `cpu_s` now holds their own Python too. The same runs also took longer: the typical loop's settling, open-loop and transistor runs took 462, 495 and 1146 s of wall time against 404, 442 and 1008 s, with 13 processes on the 8 cores, and 847 to 956 s for the transistor run in runs of the bench by hand with fewer beside it (`signoff sim`, 2026-12-24). Eight copies of one buffer run side by side took 93 to 109 s of CPU time each, against 92 s alone (by hand, 2026-12-24). What was cut in all, with no row, corner, sample or fault removed and the 50 steps a cycle kept:

- the loop's DCO fit measures the fine row over three periods in place of six (144 against 238 s at typical, the same model to 0.1%);
- the divider and prescaler decks keep one spare output period and rerun only a run that starts late, and the divider settles on two DIV edges;
- the buffer's duty window holds 12 cycles, the vmid deck's events come 300 ns sooner, and `dco_sizing` drops two timing runs that no row read;
- the pump fault runs the models check, and the divider fault stops at its miscount;
- the DCO fit, the cell fit and the settling run are simulated once a corner, as above;
- the model's phase step is aimed by probe runs of 110 ns in place of a second whole run of 1.6 us.

Tried and not kept: ngspice sets trtol to 1 for the whole circuit once it holds an XSPICE device, where the other benches run at its default of 7. With `set xtrtol=7` the open-loop run took 40% less time, but in a run of the loop bench at typical by hand (`signoff sim`, 2026-12-24) the transistor loop's fitted correction read 0.243 and the model's 0.242, against 0.284 and 0.261 at trtol 1 in the run of 125c897, so the loop keeps trtol at 1.

What is left cannot come under 200 CPU-minutes under the same rules: the three transistor loops run 27 reference periods each (the open-loop run to the fifth edge and the 22 of the closed run, which its step response, lock count and 12-period spur window need), about 65 CPU-minutes in the run above (their runs' wall time scaled by the bench's CPU time over its wall time, 0.83), the six cold starts and phase steps and three settling runs at 50 steps a DCO cycle about 55 more, the six DCO fits about 25, and the sweeps of the `dco` bench (about 100 codes a corner on the whole matrix) 35, with the buffer's eleven runs, the divider's searches and the vmid events about 50 beside them. Each ngspice run of `dco_core` holds about 1.34 GB (read by hand on a code sweep, 2026-12-23), and the whole PLL 1.57 GB. Four loop runs beside six model runs and other sweeps ran the machine's 23 GB out by hand on 2026-12-23, and ngspice was killed; the memory in use over the CI run was not read.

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
