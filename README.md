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

The figures below come from one run of `.ci/run` on a clean clone of commit 3827039 on 2026-12-23 (`signoff run signoff/aaric.toml` inside `make test`, logs in `build/signoff/aaric`), which took 70 minutes (4199 s) and ended in SIGNOFF OPEN: every item that failed stands in `signoff/pending`, which holds the unmet agreement and bare-speed rows, the flow's rows and the parts not built yet. The three planted faults were all caught: the inverted search comparison failed the logic bench (120 failed checks), pump trim bits 1 and 3 crossed in the pump's schematic took the model's bandwidth out of its row (4.753 MHz at typical, N = 10, where the trim in use, 7, holds one of the two bits; 1.445 to 4.753 MHz over the six runs, two outside), and the divider's middle and last ratio bits crossed divided by 12 at N = 10 at every corner. Every analog figure is from the schematic, with junction areas and estimated wire loads. The settling run has the behavioural DCO and divider, and the model every block behavioural and fitted at its corner; both, and the transistor loop, co-simulate the whole logic (`aaric_logic`) in d_cosim. The logic figures are from Icarus, around the event-driven twin of the loop. A dash marks a corner at which the row does not hold. The loop rows run at N = 15 (750 MHz), and the model rows at N = 10 and 15.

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
| closed-loop bandwidth after trim, N = 10 / 15 (MHz) | 1 to 4 | 2.395 / 2.544 | 3.184 / 2.665 | 2.866 / 2.943 | model | model |
| peaking after trim, N = 10 / 15 (dB) | ≤ 2 | 0.554 / 0.590 | 0.540 / 0.777 | 0.589 / 0.667 | model | model |
| reset release to lock flag, N = 10 / 15 (us) | ≤ 15 | 13.668 / 10.908 | 10.928 / 11.108 | 11.008 / 10.608 | model | model |
| integrated jitter 10 kHz to 25 MHz at 750 MHz, estimate (ps rms) | ≤ 12, stretch 9 | – | 4.85 | – | model and .noise, estimate | model |
| settling run, locked cycles of 125 | ≥ 20 | 111 | 114 | 69 | schematic detector, model DCO and divider | settle |
| transistor loop, locked cycles of 22 | ≥ 5 | 10 | 11 | 13 | schematic | loop |
| transistor loop, phase error at the first reference edge that the pump acts on in full (ps) | ≥ 300 | 359.4 | 349.4 | 349.3 | schematic | loop |
| static phase error (ps) | ± 200 | −13.8 | −1.4 | 5.2 | schematic | loop |
| worst spur at the reference and its sub-harmonics (dBc) | ≤ −33 | −46.0 | −48.0 | −51.3 | schematic | loop |
| analog blocks and divider at 750 MHz (mW) | ≤ 18 | – | 8.58 | – | schematic | loop |
| model against transistors, fitted correction a cycle after a phase step (%) | ≤ 20 | **33.1, unmet** | **23.5, unmet** | **25.7, unmet** | model and schematic | loop |
| logic bench, failed checks | 0 | – | 0 | – | RTL around the twin, each corner's DCO fit | logic |
| logic bench, cases | ≥ 6 | – | 69 | – | RTL around the twin, each corner's DCO fit | logic |
| logic outputs unknown after reset | 0 | – | 0 | – | RTL | logic |

The model bench (`doc/loop_model.rst`) fits the DCO, the pump bit by bit, the filter resistance, the flop's flip skew and the divider's delay on transistors at its corner, and then runs the loop model twice: a cold start from reset release, stopped at the lock flag, and a 300 ps reference phase step at the lock gain after trim, whose fitted correction a cycle gives the bandwidth and peaking of the loop sampled at the reference. The pump trims after trim were 5 to 13 by band group (`rtl/aaric_trim_pkg.sv`) and gave corrections of 0.239 to 0.303 a cycle. The jitter is an estimate (`doc/jitter_budget.rst`), run at typical alone, where its row stands: its lines were ring 3.18, fine-code quantization 1.51, bang-bang dither 0.32, pump, resistor and VMID 3.27 and reference 0.52 ps rms (`doc/phase_noise.png`, from the same run). The agreement row compares the model with the loop bench's own transistor run on the same step, both recorded from the fifth reference edge, the first on which the pump acts in full once the logic's manual start has enabled it; the transistor pump now follows the logic's enable, as in the product. It misses at every corner: the transistor loop corrects 0.252, 0.311 and 0.376 of the error a cycle at ss, tt and ff, and the model 0.190, 0.252 and 0.299. After three recorded attempts the cause left is the pump at small errors, where the transistor pump gives a few femtocoulombs more in the direction of the error than the linear pump model (`doc/failures/model-agreement-fast.rst`). The earlier figures of f1897b1 (0.7, 16.5 and 31.1%) came from a transistor run whose pump acted four edges before the logic's word and integral path, and are void.

The logic rows are judged once, as the rows state, and the bench runs each corner's DCO fit inside. Printed by the same bench, not rows: the worst time from reset release to the lock flag of the twin over the cold starts at N = 10 to 15 and three phases is 13.35 us (12.75 at typical, 13.33 at ss_125C_1v71, 12.93 at ff_n40C_1v89), a new N relocks in 10.7 to 13.4 us, and the highest frequency that the logic sets on the ring is 769.3, 766.1 and 789.6 MHz at ss_125C_1v71, typical and ff_n40C_1v89, against the 1.2, 1.6 and 2.0 GHz to which the divider and prescaler rows are run.

The logic's flow has no figure, because it is not built. It, the unmet bare-speed and agreement rows and every part not built yet are listed in `signoff/pending`, which CI prints. The model-against-cell rows of the behavioural PFD, pump, bias and flop (bench `models_check`, typical only) are met as well. Each block's shortest bench was also run once outside CI at the crossings of the range (slow and cold, fast and hot at low supply, passives against transistors), and every row held there (`doc/crossings.rst`).

Nothing is extracted yet. `doc/tuning_curves.png` and `doc/phase_noise.png` are drawn from the same run (`make plots`); `doc/lock_transient.png` is from the run of bf28f16, before the transistor pump followed the logic's enable.

## Logic

`rtl/aaric_logic.sv` is the whole logic, one block a file, listed in order in `rtl/aaric_logic.f`. Everything is clocked at the reference except the modulator and the fout/4 counter of the search, which run at fout/4, and the divided count of the lock watch, which runs on div; each count is kept in its own domain and handed over once its window closes. After reset the sequencer enables the bias, waits `SETTLE` reference cycles with VP held at mid-rail, and runs the band search; it then releases VP and enables the pump and the integral path, and the lock watch declares lock. The search counts fout/4 at code 0 for 64 cycles, predicts the band from the step per code (register `SEARCH`), and steps by 8, 4, 2, 1 and 1 codes on counts of 32, 32, 32, 64 and 64 cycles, keeping the nearer of the last two codes when the target lies between them. A search that finds code 0 too fast, the top code too slow, or no count at all raises `cal_failed`, and lock is never declared. The integral path starts at the acquiring gain (k = 3), where a reversal counts once three decisions in a row go against the swing; after four it moves to a middle gain (k = 7, halfway to the lock gain rounded up), where every turn counts, and after four more to the lock gain, each change loading the mean of the last two extremes. It moves the band by one code when the fine word leaves 1 to 10, by the fraction of the band group crossed. Lock needs a 64-cycle window of the lock gain with no band move, early decisions within 32 ± 16 and a divided count of 63 to 65. In lock a divided count off by two or more over 256 cycles, or a new N, clears lock and reruns the search; a run of 64 one-sided decisions outside the 128 cycles after a band move clears lock and returns the integral path to the acquiring gain. A band move in lock resumes at the middle gain. The pump trim is taken from the trim table by band group (the top three bits of the band), whose reset values are in `rtl/aaric_trim_pkg.sv`, generated by `aaric/trims.py` from the model bench's phase-step fits at the three corners (`make trims`, `doc/loop_model.rst`). The reset values that come from the DCO (`BAND_750`, `CODES_PER_STEP`, the fractions) are in `rtl/aaric_dco_pkg.sv`, generated by `aaric/twin.py` from the dco bench's code sweep at typical (`make dco-params`); a resized core changes that package only.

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

The `logic` bench (`benches/logic.py`) runs `tb/logic_tb.sv` in Icarus around `tb/pll_twin.sv`, an event-driven twin of the loop: the DCO on the period equation with each corner's Tmax, β, β_fine and Kdp (`tests/cases/logic/dco_corners.csv`, generated by `aaric/twin.py` from the dco bench's sweeps at the three corners), the divider, the prescaler, the PFD and pump into the resistor (currents of the pump model at typical), and the sampling flop, with assumed delays of 300 ps for the enables, 400 ps for div and 200 ps for ck4. Its 69 cases are cold starts at N = 10 to 15 at each corner from three starting phases, a manual start from the preset at each corner, a new N in lock, a lost lock after a 4% step, a band move in lock under a drift of 15 kHz/us, two calibrations that can't succeed (a ring three times slower and three times faster than typical), and the registers' access and reset values. Every case prints its checks and its lock time, and a case that fails is listed as a miss. `tb/reset_tb.sv` checks that no output is unknown in reset or for 400 cycles after it. The whole bench takes about 40 s on 8 cores.

## Building and testing

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenVAF, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. `signoff` judges every row of the specification on the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the Verilog-A DCO and the logic for d_cosim, and synthesises the logic |
| `make rtl-test` | Icarus unit benches of the integral path and the modulator |
| `make synth-check` | synthesises `aaric_logic` with Yosys as a check that it is synthesisable (part of `make`) |
| `make dco-params DCO_RUN=... RUN_NAME=...` | regenerates `rtl/aaric_dco_pkg.sv` and the twin's corners from a dco run at the three corners |
| `make trims RUN_NAME=...` | runs the `model` bench at the three corners, N = 10 and 15 (about 90 CPU-minutes), and regenerates the trim table `rtl/aaric_trim_pkg.sv` from its fits |
| `make test` | pytest, the unit benches, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |
| `make sim` | the transistor loop at typical and its lock transient in `doc/lock_transient.png` |
| `make bringup` | the bring-up ladder at typical, one block more on transistors at each step (results in `doc/bringup.rst`) |
| `make plots` | the tuning curves in `doc/tuning_curves.png` and the phase noise by source in `doc/phase_noise.png`, from the runs that `make test` leaves behind |

`.ci/run` installs make and rsync where they are missing and the Python packages, checks that the tools are there, then runs `make test`. In the run above it took 70 minutes on 8 cores (4199 s): 47 minutes for the rows (signoff's spec check, 2831 s) and 22 for the three planted faults (1342 s). That is over the 60 minutes that it must keep, and under the 120 after which a landing is refused. A second clean-clone run, on 2b5e326, which changes no figure, took 64 minutes (3859 s: rows 2398 s, faults 1442 s) with the same figures and the same last line. Two things set it:

- Rows. signoff starts the runs in the order of the rows, and the `loop` bench's rows come after the `dco`, `buffer` and `model` rows, so its three corners started 10.6, 11.5 and 18.2 minutes in, when earlier runs ended, and took 28 to 30 minutes each, the last ending with the rows: a 3.3-minute DCO fit, about 6 minutes for the settling run beside the open-loop run, the transistor run of 22 reference periods at 46.5 to 50.4 s a period, and the model's phase step.
- Faults. signoff gives each of the three faults its share of the cores (8 over 3, so 2), and the pump fault reruns the `model` bench at the six points of the bandwidth row two at a time, in three waves of 6 to 8 minutes.

Each Python bench prints `cpu_s`, the CPU time of its child processes (ngspice, Icarus and the compilers), and each deck ends with ngspice's `rusage time`, which counts only the deck's last transient where the deck resets between runs.

| Bench | Runs in CI | CPU-minutes, all runs | Source of the time |
|---|---|---|---|
| loop | 3 | 98.1 | `cpu_s` |
| model | 6 | 75.8 | `cpu_s` |
| dco | 3 | 34.9 | `cpu_s` (50 steps a DCO cycle; 46.5 at 100 in the run of f1897b1) |
| buffer | 11 (typical and 10 samples) | 29.9 | `cpu_s` |
| settle | 3 | 21.8 | `cpu_s` |
| vmid | 3 | 12.9 | `rusage time` |
| divider | 3 | about 11 | 225 s at typical, timed outside CI |
| prescaler | 3 | about 4 | 73 to 96 s a corner, timed outside CI at the crossings |
| models_check, dco_sizing | 1 each | 8.8 | `cpu_s` |
| logic | 1 | 4.1 | `cpu_s` |
| offset | 3 | 3.0 | `cpu_s` |
| rows, in all | | about 304 | |
| faults: model 6 runs, divider 3, logic 1 | | about 75 | `cpu_s` (model 59.1, logic 4.5), divider as above |

About 380 CPU-minutes in all, so a machine of 2 cores would need at least 190 minutes, which is over the 120 after which a landing is refused. The `model` bench's six runs and their six reruns under the pump fault are about 135 of them, and the `loop` bench's three about 98. The jitter estimate now runs at typical alone, where its row stands. The `logic` bench runs its 69 Icarus cases on every core and takes about 40 s on an otherwise idle machine. Each ngspice run of `dco_core` holds about 1.34 GB (read by hand on a code sweep, 2026-12-23), and the whole PLL 1.57 GB; the memory in use over the CI run was not read.

## Layout

| Folder | Holds |
|---|---|
| xschem | leaf cells and the xschemrc |
| spice | hand-written levels above the leaves (dco_core, divider, detector, aaric_pll) |
| rtl, tb | the logic, its unit benches, the logic bench with its twin of the loop, and the reset test |
| model | the Verilog-A DCO, the behavioural PFD, pump, bias and flop, and the d_cosim top, which runs aaric_logic from a preset or from reset |
| benches | ngspice decks and the bench scripts that signoff runs |
| aaric | Python measurements, DCO and block fits, loop and model runs, the sampled-loop response, the jitter budget and the generators of the logic's packages |
| signoff | configuration, copy of the locked limits, pending list |
| tests | pytest cases and their inputs |
| doc | design notes (DCO sizing, loop model, jitter budget, crossings, bring-up), the review table, the failure notes and the plots |
