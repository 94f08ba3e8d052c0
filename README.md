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

The figures below come from one run of `.ci/run` on a clean clone of commit c0d3a39 on 2026-12-27 (`signoff run signoff/aaric.toml` and `signoff run signoff/dco_core.toml` inside `make test`, logs in `build/signoff/aaric` and `build/signoff/dco_core`), which ended in SIGNOFF OPEN for `aaric`, its one failing row (`dco_bare_high`) standing in `signoff/pending`, and in SIGNOFF PASS for `dco_core`. Against the run of 60405db, the loop rows are read from the loop bench's two transistor decks (below), the logic's DCO package and the twin's fits were generated again from the dco bench's present sweep (DCO constants, below), which moved the model's lock time at N = 10, the twin's fout/4 peaks and the routed flow's slack, and the row `dco_constants` is new; every other figure is equal value by value. The three planted faults were all caught: the inverted search comparison failed the logic bench (132 failed checks), pump trim bits 1 and 3 crossed in the pump's schematic put the model's bandwidth at typical and N = 10 at 4.940 MHz, outside the centred row's 3.5 MHz, and the divider's middle and last ratio bits crossed divided by 12 at N = 10 at every corner. Every analog figure of `signoff/aaric.toml` is from the schematic, with junction areas and estimated wire loads; the drawn ring core is extracted and signed off alone (Drawn core, below), and the loop does not run on it yet. The settling run has the behavioural DCO and divider, and the model every block behavioural and fitted at its corner; both, and the transistor decks, co-simulate the whole logic (`aaric_logic`) in d_cosim. The logic figures are from Icarus, around the event-driven twin of the loop. A dash marks a corner at which the row does not hold. The loop rows run at N = 15 (750 MHz) at every corner and at N = 10 (500 MHz) at typical, each at the pump trim that the table gives the band of its run, as the chip does: 10 at ss_125C_1v71, 7 at typical and 6 at ff_n40C_1v89 at N = 15, and 6 at typical and N = 10. The model rows run at N = 10 and 15 from one model run a corner, with the table's trims. Each bench simulates everything that it prints.

The loop bench proves lock in two parts, as the specification allows where the whole run on transistors would take over 30 minutes a corner (on the drawn core it would; design review, finding 39). The settling run, with the behavioural oscillator and divider, shows acquisition from the preset codes with a 400 ps error. From its settled word, calibrated in place by an open-loop run on transistors, two transistor decks then run side by side with the logic already in its run phase, so that the pump acts in full on the first reference edge (`doc/loop_model.rst`, transistor decks): the **step deck**, twelve reference edges from a 370 ps step, gives the start error and the correction a cycle that the agreement compares with the model's, and the **lock deck**, twelve periods started at the settling run's static error with no step, gives the locked cycles, the static error, the spur and the power. Beside the spur the bench prints the phase error's drift across the lock deck's window.

| Row | Limit | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Source | Bench |
|---|---|---|---|---|---|---|
| DCO, every cell off (MHz) | ≤ 475 | 186.98 | 261.6 | 360.29 | schematic | dco |
| DCO, every cell on (MHz) | ≥ 790 | 1234.02 | 1673.12 | 2281.32 | schematic | dco |
| fine span over the largest coarse step | ≥ 1.5 | 1.813 | 2.112 | 1.841 | schematic | dco |
| largest coarse step, 475 to 790 MHz (MHz) | ≤ 10 | 4.623 | 6.474 | 9.546 | schematic | dco |
| DCO constants of the logic and the twin against the sweep, worst share of tolerance, project row | ≤ 1 | 0 | 0.473 | 0 | schematic | dco |
| Kdp near 750 MHz (GHz/V) | 0.3 to 0.6 | – | 0.4206 | – | schematic | dco |
| DCO power near 750 MHz (mW) | ≤ 10 | – | 7.631 | – | schematic | dco |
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
| closed-loop bandwidth after trim, N = 10 / 15 (MHz) | 1 to 4 | 2.611 / 2.663 | 2.863 / 2.405 | 2.392 / 2.444 | model | model |
| the same at typical, centred in the range, N = 10 / 15 (MHz) | 1.5 to 3.5 | – | 2.863 / 2.405 | – | model | model |
| peaking after trim, N = 10 / 15 (dB) | ≤ 2 | 0.524 / 0.636 | 0.529 / 0.867 | 0.496 / 0.818 | model | model |
| reset release to lock flag, N = 10 / 15 (us) | ≤ 15 | 12.108 / 10.928 | 13.548 / 11.048 | 10.808 / 12.368 | model | model |
| integrated jitter 10 kHz to 25 MHz at 750 MHz, estimate (ps rms) | ≤ 12, stretch 9 | – | 5.16 | – | model and .noise, estimate | model |
| shortest fout/4 period, reset release to lock flag, N = 10 and 15 (MHz) | ≤ 250 | 191.7 | 208.9 | 193.5 | model | model |
| settling run, locked cycles of 125, N = 15 (trim 10 / 7 / 6) | ≥ 20 | 113 | 91 | 63 | schematic detector, model DCO and divider | loop |
| lock deck, locked cycles of 12, N = 15 (trim 10 / 7 / 6) | ≥ 5 | 10 | 11 | 11 | schematic | loop |
| step deck, phase error at the first reference edge, on which the pump acts in full, N = 15 (trim 10 / 7 / 6) (ps) | ≥ 300 | 372.6 | 374.6 | 361.3 | schematic | loop |
| lock deck, static phase error over its last ten edges, N = 15 (trim 10 / 7 / 6) (ps) | ± 200 | −13.6 | 5.0 | −3.8 | schematic | loop |
| lock deck, worst spur at the reference and its sub-harmonics, N = 15 (trim 10 / 7 / 6) (dBc) | ≤ −33 | −54.8 | −49.5 | −38.0 | schematic | loop |
| lock deck, drift of the phase error across the spur's window, N = 15 (ps), printed | – | −30.2 | +9.1 | −8.3 | schematic | loop |
| lock deck, analog blocks and divider at 750 MHz, trim 7 (mW) | ≤ 18 | – | 8.564 | – | schematic | loop |
| sampling flop clock-to-output, clear decision (ps), printed | – | 381 to 431 | 287 to 325 | 219 to 250 | schematic | loop |
| sampling flop clock-to-output near zero skew, slowest (ps), printed | – | 552 | 470 | 317 | schematic | loop |
| model against the step deck, fitted correction a cycle after a phase step, N = 15 (trim 10 / 7 / 6) (%) | ≤ 20 | 0.5 | 3.0 | 5.4 | model and schematic | loop |
| step deck, locked cycles of 11 at its end, N = 15, printed | – | 4 | 5 | 5 | schematic | loop |
| the agreement at N = 10, trim 6 (%) | ≤ 20 | – | 3.8 | – | model and schematic | loop |
| lock deck, locked cycles of 12, N = 10, trim 6 | ≥ 5 | – | 11 | – | schematic | loop |
| lock deck, static phase error, N = 10, trim 6 (ps) | ± 200 | – | −17.1 | – | schematic | loop |
| lock deck, worst spur, N = 10, trim 6 (dBc) | ≤ −33 | – | −48.0 | – | schematic | loop |
| logic bench, failed checks | 0 | – | 0 | – | RTL around the twin, each corner's DCO fit | logic |
| logic bench, cases | ≥ 6 | – | 81 | – | RTL around the twin, each corner's DCO fit | logic |
| logic outputs unknown after reset | 0 | – | 0 | – | RTL | logic |
| shortest fout/4 period of the twin over its cases, trim 15 written among them (MHz) | ≤ 250 | 218.5 | 219.7 | 210.9 | RTL around the twin, each corner's DCO fit | logic |
| peak of the ring in acquisition, code and VP together (MHz), printed | – | 963.1 | 1037.3 | 1120.6 | RTL around the twin | logic |

The model bench (`doc/loop_model.rst`) fits the DCO, the pump bit by bit, the filter resistance, the pump's charge near zero skew, the flop's flip skew and the divider's delay on transistors at its corner, and then runs the loop model at N = 10 and 15: a cold start from reset release, stopped at the lock flag, and a 300 ps reference phase step at the lock gain after trim, whose fitted correction a cycle gives the bandwidth and peaking of the loop sampled at the reference. The cells are fitted once a corner and the DCO's coarse codes swept once for both ratios; the fine row and the divider's delay are measured at each. The behavioural PFD's early-side releases and UP release are solved at each corner and at the trim that each ratio's run takes from the table, so that, with the pump model, it meets the cell's charge offset on each side of zero skew and its charge at zero skew at that trim. The pump trims are 6 to 10 by band group (`rtl/aaric_trim_pkg.sv`, generated by `make trims` from the model bench's runs at the three corners; `doc/loop_model.rst` gives the runs). The bandwidth after trim lies 1.392 to 1.863 MHz above the row's 1 MHz and 1.137 to 1.608 MHz below its 4 MHz at the six points:

| Corner, N | bandwidth (MHz) | above 1 MHz | below 4 MHz |
|---|---|---|---|
| ss_125C_1v71, 10 | 2.611 | 1.611 | 1.389 |
| ss_125C_1v71, 15 | 2.663 | 1.663 | 1.337 |
| tt_027C_1v80, 10 | 2.863 | 1.863 | 1.137 |
| tt_027C_1v80, 15 | 2.405 | 1.405 | 1.595 |
| ff_n40C_1v89, 10 | 2.392 | 1.392 | 1.608 |
| ff_n40C_1v89, 15 | 2.444 | 1.444 | 1.556 |

The trim's reach: each band group of 32 codes takes a trim of 0 to 15, and `make trims` stops with "trim table not written" when a group's runs need more current than trim 15 gives (or less than trim 0). In the run above each group with a run of the model bench in it stands at this trim, with the pump current at trim 15 over the current at that trim for the group's worst run (`headroom` of `aaric/trims.py`, read from the run's `loop_fit_n10.csv` and `loop_fit_n15.csv`); the groups with no run take the trims of their nearest groups:

| Band group (codes) | Runs in it | Trim of 15 | Current at trim 15 over its own |
|---|---|---|---|
| 0 (0 to 31) | ff_n40C_1v89, N = 10 | 8 | 1.70 |
| 1 (32 to 63) | ff_n40C_1v89, N = 15; tt_027C_1v80, N = 10 | 6 | 2.07 |
| 2 (64 to 95) | ss_125C_1v71, N = 10; tt_027C_1v80, N = 15 | 7 | 1.84 |
| 3 (96 to 127) | none; takes the runs of groups 2 and 4 | 8 | – |
| 4 (128 to 159) | ss_125C_1v71, N = 15 | 10 | 1.41 |
| 5 to 7 (160 to 255) | none; take the run of group 4 | 10 | – |

At ss_125C_1v71 and N = 15 the table already selects trim 10, so after extraction, where the oscillator gain and the fine LSB fall with the ring's speed, the drawn core must keep the proportional cell's share of stage current. The table is a fixed point of its generator: run on this run's fits, `aaric/trims.py` gives every group the trim that it holds (corrections of 0.228 to 0.278 a cycle at the six points).

The jitter is an estimate (`doc/jitter_budget.rst`), run at typical alone, where its row stands: its lines were ring 3.40, fine-code quantization 1.59, bang-bang dither 0.37, pump, resistor and VMID 3.48 and reference 0.49 ps rms. The agreement row compares the model's phase step with the step deck on the same step (`doc/loop_model.rst`), both started from the settled word with the logic in its run phase, with the step deck's settled offset held at the one that both transistor decks give when fitted together with one decay: in the run above the step deck corrected 0.250, 0.250 and 0.303 of the error a cycle at ss_125C_1v71, typical and ff_n40C_1v89 at N = 15, and the model 0.248, 0.258 and 0.287; at typical and N = 10 the step deck 0.327 and the model 0.315. The settled errors of both decks were −25.0, 5.3 and −6.2 ps at N = 15 and −24.3 ps at typical and N = 10. The lock deck starts at the settling run's static error, 6.2 ps at ss_125C_1v71, and its phase error still fell across the spur's window there (7, 3, 0, −4, −11, −13, −15, −18, −19, −14, −20, −21 ps), which the printed drift of −30.2 ps states; the spur there read −54.8 dBc. The loop at ss_125C_1v71 and ff_n40C_1v89 and N = 10 met the four N = 10 rows outside CI, with the single transistor run of 22 periods that the bench ran before the two decks, at the table's trims 7 and 8 (`signoff sim`, 2026-12-25: agreement 18.7 and 12.6%, 9 and 5 locked cycles, static error −27.9 and 1.8 ps, spur −46.4 and −35.5 dBc); those points, and N = 11 to 14, are not in CI and are listed in `signoff/pending` (`loop_n10`, `loop_n11_14`).

Before the two decks the bench ran one transistor run of 22 reference periods from the manual start, four of them before the pump acted, and read every loop row from it. In the run of 60405db it read, at ss_125C_1v71, typical and ff_n40C_1v89 and N = 15 and at typical and N = 10: locked cycles 10, 11, 10 and 10, start error 355.4, 392.1 and 378.8 ps, static error −6.5, 19.3, 4.7 and −18.0 ps, spur −43.4, −43.5, −39.0 and −41.5 dBc (read on the last 12 periods while the step still settled, design review, finding 37), power 8.568 mW, and agreement 3.5, 4.7, 16.2 and 8.4%. Its four runs took 79.8 CPU-minutes, the longest 1580 s; the two decks' took 81.0 CPU-minutes, the longest 1236 s (CI time, below).

The logic rows are judged once, as the rows state, and the bench runs each corner's DCO fit inside. Printed by the same bench, not rows: the worst time from reset release to the lock flag of the twin over the cold starts at N = 10 to 15 and three phases is 13.97 us (13.17 at typical, 13.97 at ss_125C_1v71, 13.35 at ff_n40C_1v89), the cold starts with trim 15 written to every band group lock in 10.79 to 12.67 us, a new N relocks in 10.71 to 13.65 us, a restart written in lock relocks in 11.55 to 12.65 us, and the band moves one code each way under drift at every corner with no loss of lock.

The dco bench compares its sweep with the logic's DCO package at typical and with the twin's fit of its corner at every corner, and the project row `dco_constants` holds the worst departure as a share of its tolerance (2% on codes a step, Tmax, β and Kdp, 5% on β_fine, 2 codes on BAND_750 and 1/16 fine cell on each band group's coarse step; `doc/dco_sizing.rst`). Its first runs, on 74faec9 (`signoff sim`, 2026-12-27), found the files generated from the sweep of 92c3e06 behind the present sweep at typical (3.24, the groups' step at 4.22 to 4.24 fine cells against 4.375 and 4.4375) and at ff_n40C_1v89 (1.04, β 2.07% low), and both files were generated again from those runs (BAND_750 83, 44.33 codes a step, 4.25 fine cells in every group; `doc/failures/dco-constants-stale.rst`). In the run above the row read 0, 0.473 and 0 at ss_125C_1v71, typical and ff_n40C_1v89, the 0.473 being band group 0's rounding to 1/16. At the dco bench's 26.67 ps every cell on gets 30 to 16 steps a cycle and reads 0.83% low at ss_125C_1v71 and 0.98% low at ff_n40C_1v89 against converged runs of the same deck (`doc/loop_model.rst`, Time step; `dco_fmax_steps` in `signoff/pending`).

The logic's rows are met on the routed flow (see Timing below). The unmet bare-speed row and every part not built yet are listed in `signoff/pending`, which CI prints. The model-against-cell rows of the behavioural PFD, pump, bias and flop (bench `models_check`, typical only) are met as well, with each model set as the bench fits it at typical (PFD at trim 8, pump bit by bit, flop's flip skew): pump −6.07%, PFD −5.61%, bias −0.24%, the chain −9.34% (its worst at trim 0) and the reset pulse 10.07%, against ±10% (±20% for the reset pulse), and the flop's decisions all agree. Each block's shortest bench was also run once outside CI at the crossings of the range (slow and cold, fast and hot at low supply, passives against transistors), and every row held there (`doc/crossings.rst`).

`doc/tuning_curves.png`, `doc/phase_noise.png` and `doc/layout.png` are drawn from the run named above (`make plots` on its build); `doc/lock_transient.png` is the step deck at typical and N = 15 of the same run (`python3 -m aaric.plots lock` on its `step` folder).

### Drawn core

The ring core (`dco_core`: the five main inverters, the 255 matrix cells, the ten fine cells and the five proportional cells) is drawn by `layout/dco_core.tcl` in Magic, one column a stage, with each stage net on two 1.2 um metal2 spines joined at six heights, beside the main inverters, up the array and above it, through 2 x 2 via2 cuts (`doc/layout.rst`, `doc/layout.png`). `signoff/dco_core.toml` signs it off alone with the kit's DRC decks, LVS against the core's schematic without its wire estimates, extraction of capacitance, and the ring bench at the three corners, every cell on and VP at mid-rail. Extraction here is of capacitance only, so the ring bench's post script traces each stage net on the drawn GDS, counts every via cut, and prints the worst path between its drivers and loads and the Elmore delay of its drawn metal above via1 as a share of the 133 ps stage at 750 MHz. In the run named above it ended in SIGNOFF PASS:

| Row | Limit | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Source | Bench |
|---|---|---|---|---|---|---|
| every cell on (MHz) | ≥ 790 | 1026.62 | 1367.55 | 1840.69 | extracted | ring |
| worst stage-net path, every via counted (ohm), project row | ≤ 60 | 15.14 | 13.01 | 11.11 | drawn GDS | ring |
| stage-net metal delay above via1, of the stage at 750 MHz (%), project row | ≤ 5 | 3.976 | 3.126 | 2.572 | drawn GDS and extracted capacitance | ring |

The core is 47.2 by 219.43 um; signoff's area figure is 10357 um². Against the schematic with no wire, the extraction factor is 0.715 at ss_125C_1v71; the drawn wire on each stage net is 200 to 247 fF. Each supply is a ring of metal2 and metal4 straps at both edges, joined by metal4 buses at the top and bottom and pinned at the straps' ends, with a metal3 bus along each of the main inverters' rails. Extracted with resistance (`make ring-rc`, outside CI, on b3cdbd6, the same drawing as f2f5328, 2026-12-27), every cell on runs at 900.3 MHz at ss_125C_1v71 and 1151.4 MHz at typical, 12.3% and 15.8% below capacitance alone, against 22.6% and 27.9% on the earlier drawing and over the 10% of the design review's fix (finding 31); a ring of the kit's own inverters loses 8.3% and 10.1% through the same extraction (`make ring-floor`, b3cdbd6, 2026-12-27), the core's diffusion contacts hold a quarter of its loss (`doc/layout.rst`), and `ring_rc` stands in `signoff/pending`. The average drop at the main inverters' terminals there is at most 15.4 mV at ss, under 1% of the supply. The enables' drawn loads are 25.7 to 35.8 fF (coarse) and 10.0 to 18.0 fF (fine) over the corners. The planted layout fault, the joints loop stopped at the fourth stage net so that the ring is open, is caught by LVS. The loop's benches still simulate the core's schematic (`signoff/pending`, `layout`). Outside CI, the `dco` bench run on the core's earlier drawing, joined only above the array (`signoff sim`, 2026-12-25, on a copy of 2fd77ba with the core listed with its layout; `doc/layout.rst`), met every dco row at its corners: at typical every cell off at 220.5 MHz, every cell on at 1415.4, fine span 2.027 coarse steps, largest coarse step 5.45 MHz, Kdp 0.344 GHz/V and 9.25 mW near 750 MHz, against 7.64 mW on the schematic in the clean-clone run of d929f1e.

### Timing

The sampling flop decides at the reference's rising edge, and its output EARLY changes some hundreds of picoseconds later: on the loop bench's flop fit in the run named above, a clear decision leaves it 381 to 431 ps after the edge at ss_125C_1v71, 287 to 325 ps at typical and 219 to 250 ps at ff_n40C_1v89, and a decision near zero skew as late as 552, 470 and 317 ps. The logic's flops are clocked after their tree's insertion delay, which reaches `early_held` 0.48 to 0.53 ns after the clock port at the fast corner and 1.21 to 1.33 ns at the slow one on the routed design (`slow.early.rpt` and `fast.early.rpt` in the flow bench's folder), so read directly they could take the new decision in some flops and the old one in others, and a torn capture could move the word by a fine code or the band without its fraction. One register, `early_held`, takes EARLY on the reference's falling edge, ten nanoseconds after the decision and far from both its edges, and the integral path's raised or lowered word, its band moves and sign hold and the lock detector's counts all read that one copy on the next rising edge: the same cycle of latency as when each read EARLY there directly, so the twin and the co-simulated loop keep their timing. `flow/aaric_logic.sdc` gives EARLY a -max input delay of 0.6 ns, above the slowest clock-to-output near zero skew (ss_125C_1v71), and a -min of 0.2 ns, below the fastest for a clear decision (ff_n40C_1v89). `tb/capture_tb.sv` drives EARLY changing in the rising edge's own time step, 300 ps after it, 50 ps before the falling edge and 1 ps before it, and checks on every cycle that the accumulator takes only the raised or the lowered word and that a band move carries its fraction (984 checks, 0 failed; the logic without the register failed 70). The half period from `early_held` to the integral path's step is the reference domain's worst setup path at the slow corner.

The fout/4 domain must be timed at the ring's peak in acquisition, not at the highest code: after the band search a long UP pulse lifts VP towards I·R, and the ring runs well above the code's own frequency. In the run named above the logic bench's twin, which writes trim 15 to every band group in some cases, peaked at 963.1, 1037.3 and 1120.6 MHz at the ss_125C_1v71, typical and ff_n40C_1v89 fits, and its shortest fout/4 period was 218.5, 219.7 and 210.9 MHz; the model's cold starts' shortest fout/4 period was 191.7, 208.9 and 193.5 MHz at the same corners. The twin's VP follows the pump at once, with no ripple capacitor, which is why its peak lies above the model's. The flow times fout/4 at 250 MHz (4.0 ns), and the rows `ck4_peak_model` and `ck4_peak_twin_ss`, `_tt` and `_ff` hold the shortest fout/4 period under it. A fout/4 period is four ring periods: the ring's fastest single period over four would read 281 MHz at ff_n40C_1v89 with trim 15, but no four periods in a row run that fast. The flow times div at 125 MHz (8.0 ns). The register takes N = 10 to 15 alone, and the twin's highest ring peak over 10 is 112.1 MHz. The reference is timed at 50 MHz.

The `flow` bench takes the logic through the kit's stock flow for sky130hd from its RTL to the routed design and the flow's final report, on up to four threads in the bench's own folder, with both corners given to the flow's repair: the slow Liberty (ss, 100 °C, 1.60 V) and the fast one (ff, −40 °C, 1.95 V), with the SDC's 5% derate. It reads its rows from the flow's own reports: the worst setup and hold slack over both corners from the final metrics, and the violations left after detailed routing from the router's count, which must equal the violations listed in its DRC report. The flow's `make lvs` fails as installed, so the bench does not call it. The bench then reads the slack of each domain on the routed design and its extracted parasitics (`6_final.spef`) with one Liberty loaded at a time (`flow/timing.tcl`), and fails on a negative slack or a group with no path. Crossings are held to one period of the receiving clock by a max delay, since each enters a synchronizer or is a word held until its synchronized toggle takes it, and have no hold check. In the run named above:

| Row | Limit | Figure | Source |
|---|---|---|---|
| worst setup slack, slow and fast corners (ns) | ≥ 0 | 0.173 | routed flow, final metrics |
| worst hold slack, slow and fast corners (ns) | ≥ 0 | 0.082 | routed flow, final metrics |
| violations after detailed routing | 0 | 0 | router's count and DRC report |

The routed logic's die is 112014 um² (core 109307 um², standard cells 51524 um² with the clock tree and repair buffers). Each domain's worst path on the routed design (ns):

| Domain | Clock | Setup, slow | Hold, slow | Setup, fast | Hold, fast |
|---|---|---|---|---|---|
| reference | ref_clk, 20 ns | 0.948 | 0.648 | 5.793 | 0.196 |
| EARLY to its register | ref_clk falling edge | 7.845 | 7.059 | 7.661 | 7.741 |
| fout/4 | ck4, 4.0 ns | 0.173 | 0.584 | 2.049 | 0.181 |
| divided | div, 8.0 ns | 3.209 | 0.671 | 6.449 | 0.204 |
| crossings | max delay of the receiving period | 0.264 | – | 2.865 | – |
| resets | recovery and removal in each domain | 1.705 | 0.124 | 3.136 | 0.090 |

The flow's own worst hold path is the table's least, reset removal at `divided_count.count[0]` at the fast corner, which the flow's session, with both corners loaded, reads 8 ps lower (0.082 against 0.090 ns); the cause of the difference was not traced. In the run of 60405db, before the DCO constants were generated again, the least was reset removal at `search_count.done` (0.127 against 0.134 ns).

The SDC loads `coarse_en` and `fine_en` with the drawn core's largest enable load, 35.8 fF (`doc/layout.rst`), plus 400 um of metal1 route, and times the reference's half-period paths, from `early_held` among them, for a duty of 40 to 60%, which nothing in the specification fixes. The worst ck4 setup path at the slow corner ends at the modulator's register `high[3]`, and at the fast corner at the output `coarse_en[127]`. The modulator's own loops are 4-bit sums, and its carry leaves through a registered three-way select. The modulator takes the fraction of a new word one edge before its integer and band, on the first stage of the synchronizer of req, so that the fraction's carries leave with the new integer. A first stage that settles late in its cycle can leave the twenty fraction registers part loaded, but the next edge loads the fraction again, since ack still differs from that stage, so a part load lasts one fout/4 cycle and moves at most one carry, a fine code for one cycle. `sdm_tb` toggles req in the time step of a modulator edge and just after one, writes a part load into the fraction registers after the first load, and checks that the next edge replaces it, that the word is then taken whole and that its mean over 4096 cycles holds. The routed flow reads the same `flow/aaric_logic.sdc`.

## Building and testing

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenVAF, OpenROAD with its stock flow under `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, Magic and KLayout's Python module for the drawn core, and the sign-off command `signoff`. `signoff` judges every row of the specification on the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the Verilog-A DCO and the logic for d_cosim, synthesises the logic and draws the ring core |
| `make layout` | draws the ring core in Magic (`build/layout/dco_core.gds`) and writes its schematic for LVS; `make build/layout/dco_slice.gds` draws one column alone (part of `make`) |
| `make ring-floor` | outside CI: seven sky130_fd_sc_hd__inv_2 in a ring (`layout/kit_ring.tcl`) through signoff's extraction with capacitance alone and with resistance at ss and typical, the floor of what resistance costs a kit gate (seconds) |
| `make ring-rc` | outside CI: the ring bench at ss and typical on the core extracted with resistance, from a copy of `signoff/dco_core.toml` in `build/ring_rc`, beside the same bench with capacitance alone (over 20 minutes a deck) |
| `make rtl-test` | Icarus unit benches of the integral path, the modulator, the capture of EARLY and the co-simulated logic's start in its run phase |
| `make synth-check` | synthesises `aaric_logic` with Yosys as a check that it is synthesisable (part of `make`) |
| `make dco-params DCO_RUN=... RUN_NAME=...` | regenerates `rtl/aaric_dco_pkg.sv` and the twin's corners from a dco run at the three corners (a folder of `<corner>/dco_table.csv`); the dco bench's project row `dco_constants` fails when they fall behind its sweep |
| `make trims RUN_NAME=...` | runs the `model` bench at the three corners, N = 10 and 15 (about 50 CPU-minutes), and regenerates the trim table `rtl/aaric_trim_pkg.sv` from its fits, or stops with "trim table not written" when a band group needs a trim above 15 or below 0 |
| `make timing` | outside CI, for work on the SDC: takes `aaric_logic` through the kit's stock OpenROAD flow to its clock tree (`flow/config.mk`, `flow/aaric_logic.sdc`) and prints each domain's setup and hold slack with the slow and the fast Liberty (`flow/timing.tcl`); it fails on a negative slack or a group with no path. The `flow` bench routes the logic in CI |
| `make test` | pytest, the unit benches, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |
| `make sim` | the loop bench at typical and the step deck's lock transient in `doc/lock_transient.png` |
| `make bringup` | the bring-up ladder at typical, one block more on transistors at each step (results in `doc/bringup.rst`) |
| `make plots` | the tuning curves in `doc/tuning_curves.png`, the phase noise by source in `doc/phase_noise.png` and the drawn core in `doc/layout.png`, from the runs and the layout that `make test` leaves behind |

`.ci/run` installs make and rsync where they are missing and the Python packages, checks that the tools are there and that `$PDK_ROOT/$PDK` (PDK defaults to sky130A) holds a SKY130 kit, then runs `make test`. Without its kit xschem still writes every leaf, with its devices marked IS MISSING, so the netlist rule of the Makefile fails on that mark or on a subcircuit with no ports and names the kit that it looked for.

### CI time

In the run of c0d3a39 `.ci/run` took 50.1 minutes on 8 cores (3007 s): under a minute to build, draw the core and test the units, 39.1 for the rows of `aaric` (signoff's spec check, 2347 s), 8.5 for its three planted faults (509 s), and about 2 for `dco_core` (its DRC, LVS and extraction, the ring bench at three corners side by side in 97 s, and its layout fault in 8 s). `/usr/bin/time` over the whole of `.ci/run` counted 16524 s of user and 294 s of system time in its child processes, 280.3 CPU-minutes, so a machine of 2 cores would need at least 140 minutes. Used memory peaked at 10.07 GB of 24.68 (MemTotal less MemAvailable), 291 s into the run with 13 ngspice processes, under the 16 GB bound (`doc/ci_time.rst`, memory bound). Both the wall time and the CPU time are over the 45 minutes and 240 CPU-minutes that CI must keep, so `ci_time` stays in `signoff/pending`. A second clean clone, of be74dd4, which rewrites the loop bench's reset sources with the same decks, read every figure the same and took 51.5 minutes and 286.9 CPU-minutes, peak used memory 9.95 GB (`doc/ci_time.rst`). The loop bench's two transistor decks shortened its longest run from 1580 to 1236 s at the same CPU time, and its four runs ended 1283 s into the run; the rows then ran on CPU-bound, with the dco bench at ss_125C_1v71 (started at 759 s) and the models check (started at 1834 s) last, so the wall time did not fall (`doc/ci_time.rst`). Outside CI, on the extracted core at typical and N = 15, the loop bench with its two decks took 1893 s of CPU, each deck about ten minutes, and met every loop row that it prints; scaled from this run, CI with every ring bench on the extracted core would take about 400 CPU-minutes and 72 minutes on 8 cores (`doc/ci_time.rst`, the loop on the extracted core).

Each Python bench prints `cpu_s`, the CPU time of its own process and of its child processes; for the deck benches the CPU time is the span of each run, from its command file to its last file, an upper bound, since each runs one ngspice thread. The longest run is the longest span of the bench's runs, the time that its time-out bounds, and each time-out is at least twice it.

| Bench | Runs | CPU-minutes, c0d3a39 | 60405db | 33c77e8 | Longest run (s), c0d3a39 | 60405db | Time-out (min) | Source of the CPU time |
|---|---|---|---|---|---|---|---|---|
| loop | 4 | 81.0 | 79.8 | 88.9 | 1236 | 1580 | 150 | `cpu_s` |
| model | 3 | 44.6 | 51.4 | 58.2 | 1197 | 1111 | 130 | `cpu_s` |
| dco | 3 | 32.0 | 27.0 | 31.4 | 1303 | 791 | 165 | `cpu_s` |
| flow | 1 | 26.1 (four threads) | 28.4 (four threads) | 30.2 (four threads) | 707 | 722 | 70 | `cpu_s` |
| buffer | 11 (typical and 10 samples) | 21.2 | 15.4 | 20.4 | 326 | 208 | 45 | `cpu_s` |
| divider | 3 | 14.4 | 16.6 | 19.3 | 320 | 399 | 30 | run span |
| logic | 1 | 5.9 | 7.2 | 9.1 | 193 | 285 | 30 | `cpu_s` |
| models_check | 1 | 9.0 | 7.3 | 7.4 | 559 | 466 | 30 | `cpu_s` |
| vmid | 3 | 7.2 | 8.5 | 8.7 | 155 | 174 | 30 | run span |
| prescaler | 3 | 5.7 | 6.7 | 8.7 | 136 | 173 | 30 | run span |
| offset | 3 | 3.5 | 4.0 | 4.4 | 91 | 111 | 30 | `cpu_s` |
| dco_sizing | 1 | 4.0 | 3.1 | 3.0 | 254 | 214 | 30 | `cpu_s` |
| faults: pump (1 model run), logic, divider (3 runs) | 5 | 16.8, 7.4, 0.9 | 18.6, 10.4, 1.0 | 15.5, 10.2, 1.2 | 507 | 604 | as their benches | `cpu_s`, run span |
| ring (`dco_core`), with its DRC, LVS, extraction and fault | 3 | 4.1 | 4.8 | 4.1 | 89 | 101 | 20 | run span |
| whole `.ci/run` |  | 280.3 | 285.0 | 314.1 | 3007 | 3003 |  | `/usr/bin/time` |

The benches add to 283.8 CPU-minutes against the 280.3 that `/usr/bin/time` counted, since the deck benches' spans hold the time that their runs waited for a core. The `loop` bench's longest run took 1236 s, 21 of its 150 minutes, the `model` bench 1197 s of 130, the `dco` bench 1303 s of 165 (its run at ss waited for whole-ring slots beside the loop's decks), the `flow` bench 707 s of 70, the `models_check` bench 559 s of 30 and the `ring` bench 89 s of 20.

## Layout

| Folder | Holds |
|---|---|
| xschem | leaf cells and the xschemrc |
| spice | hand-written levels above the leaves (dco_core, divider, detector, aaric_pll) |
| layout | the Magic script that draws the ring core |
| rtl, tb | the logic, its unit benches, the logic bench with its twin of the loop, and the reset test |
| flow | the stock flow's configuration and constraints of the logic, and its timing script by domain |
| model | the Verilog-A DCO, the behavioural PFD, pump, bias and flop, and the d_cosim top, which runs aaric_logic from a preset or from reset |
| benches | ngspice decks and the bench scripts that signoff runs |
| aaric | Python measurements, DCO and block fits, loop and model runs, the sampled-loop response, the jitter budget, the reader of the flow's reports and the generators of the logic's packages |
| signoff | configuration, copy of the locked limits, pending list |
| tests | pytest cases and their inputs |
| doc | the datasheet, design notes (DCO sizing, drawn core, loop model, jitter budget, crossings, bring-up, CI time), the review table, the failure notes and the plots |
