CI time
=======

CI must keep a clean-clone run of ``.ci/run``, planted faults included, under
45 minutes on 8 cores and 240 CPU-minutes (200 is the aim), and inside the 120
minutes after which a landing is refused on a machine of 2 cores. The README
gives the latest run and its table bench by bench; this note keeps the runs
before it, what each changed and what was tried and not kept. Each run named
here is a clean clone of the named commit, run with ``/usr/bin/time -v`` over
``.ci/run`` on 8 cores of the same kind of machine.

Memory bound
------------

CI must also keep its used memory, MemTotal less MemAvailable in
``/proc/meminfo``, under 16 GB of the machine's 24. In the review's clean
clone of 94776e8 it peaked at 22.0 GB, when the three model runs each ran up
to seven decks side by side beside the four loop runs and the dco run
(design review, finding 32), and a deck that holds the drawn core is larger
than one that holds its schematic. ``.ci/run`` samples used memory and the
number of ngspice processes every 5 s through the whole run, and prints the
peak, with its time, whatever the exit. Memory here is in the kB that
``/proc`` and ``/usr/bin/time`` report, over 10^6, as in the runs below.

We bound the decks that hold the ring core by count:

- Every deck that instantiates ``dco_core`` or ``aaric_pll`` runs in one of
  five whole-ring slots that every bench process of the machine shares.
  ``aaric/ngspice.py`` reads the deck's instances and, for such a deck, takes
  an exclusive ``flock`` on one of ``slot0`` to ``slot4`` in
  ``/tmp/aaric-ring-slots`` before it starts ngspice.
- ngspice inherits the slot's descriptor, so the slot stays taken until
  ngspice exits, even when its bench is killed first, and the kernel frees it
  then.
- A process holds one slot at most. Its other threads wait for that slot,
  never for a second one, so no process waits while it holds a slot and the
  slots cannot deadlock. The model bench's DCO sweeps and jitter ring runs
  therefore go one after another.
- Waiters queue on one more lock, and the first of them tries the slots once
  a second. A deck that waited a second or more prints its wait, which its
  own time leaves out.
- Smaller decks take no slot. Beside its slot the model bench fits its cells
  one deck at a time and then its dividers one at a time (three cell decks
  and the dividers side by side before). With two cell decks at a time, run
  at typical on the schematic (``signoff sim``, 2026-12-26, 2 cores), it took
  8.5 minutes and 860 s of CPU, held at most 2.86 GB of decks at once, and
  read 2.863 MHz at N = 10 as in the review's clean clone (design review,
  finding 35). One deck at a time was not measured alone.
- The buffer bench and the models check start ngspice through the same path.
  The plain decks that signoff runs for ``signoff/aaric.toml`` hold no ring,
  which a test checks. The ring bench of ``signoff/dco_core.toml`` runs its
  three corners side by side after the rows, outside the slots, three decks
  of about 1.9 GB.

The decks were measured on 2026-12-26 on a copy of 94776e8 with
``dco_core`` listed with its layout in ``signoff/aaric.toml`` for the benches
that hold the ring and the DCO priors' Tmax 1.3 times slower, as in the drawn
core note (the code sweep on the extracted core), and the present
``aaric/ngspice.py``. None of it is committed. The bench runs used
``signoff sim signoff/aaric.toml BENCH --corner tt_027C_1v80`` on 2 cores
under ``/usr/bin/time -v``, with each ngspice process's VmHWM sampled every
2 s. The whole-PLL decks were the loop bench's closed-loop deck at typical and
N = 15, written by its own functions, cut to 5 ns and run by hand with
``ngspice -b`` on one thread. The plain benches, which hold no ring, were
measured the same way on the schematic.

.. list-table::
   :header-rows: 1

   * - Deck
     - Memory (GB)
     - Run
   * - whole PLL, extracted core
     - 2.07
     - closed-loop deck to 5 ns, 27.6 s
   * - whole PLL, schematic core
     - 1.57
     - the same deck, 21.4 s
   * - buffer behind the extracted core
     - 1.94
     - ``buffer``, 22 decks
   * - code sweep or jitter ring, extracted core
     - 1.83
     - ``dco`` (4 decks) and ``model`` (6 decks)
   * - pump slices of the cell fit, models check
     - 0.76
     - ``model``, ``models_check``
   * - flop search
     - 0.53
     - ``model``
   * - divider and vmid decks
     - 0.88
     - ``divider``, ``vmid``
   * - divider fit, near-zero pump slice
     - 0.24, 0.18
     - ``model``
   * - prescaler, offset decks
     - 0.35, 0.23
     - ``prescaler``, ``offset``
   * - behavioural model runs
     - 0.04 to 0.06
     - ``model``
   * - a bench's Python process, signoff
     - 0.10, 0.14
     - ``ps`` during ``model``

With every slot holding a whole-PLL deck of 2.07 GB, the five slots hold
10.35 GB. At the start of the rows signoff runs the four loop runs, the three
model runs and the dco run at typical, and each model run fits its pump
beside them (0.76 GB), 2.28 GB for the three. Later in the rows three runs
outside the slots hold 0.88 GB at most, 2.64 GB. With 0.94 GB for the bench
processes and signoff and an estimated 0.5 GB for the system, the worst is
10.35 + 2.64 + 1.44 = 14.4 GB. A sixth slot would bring it to about 16.1 GB.
On the schematic the same count gives 11.9 GB at worst.

The slots cost wall time, not CPU time, because a deck that waits holds no
core. We estimated it with a list schedule of the rows and faults in
signoff's order, eight runs at a time, each run cut into its whole-ring decks
and the rest, the slots taken first come first served, over 200 orders of
the first eight runs' first requests (by hand, 2026-12-26). On the schematic
it gives 42.6 minutes without slots, as the run of d929f1e measured 42.0, and
about 56 minutes (55.6 to 57.6) with four. Once the loop's transistor decks
took the fit's time-step control (``doc/loop_model.rst``, time step), which
cut the loop's runs by about 40% of their CPU time and the dco bench's by
about 30%, the same schedule gave about 45 minutes with four slots and about
40 with five, so the tree keeps five. The clean-clone run of 40a2978, with
five slots, took 49.7 minutes (below). The longest runs under the
slots are in the table below.

A burst of six whole-PLL decks of the extracted core, started at once through
``aaric.ngspice.run`` on 2 cores by a script outside the project
(2026-12-26), ran four at a time. The first four took 67 to 70 s, and the
last two waited 67 and 68 s before they ran in 29 s.

The loop on the extracted core
------------------------------

The estimate after the next two paragraphs was made for the single
transistor run of 22 periods. With the two decks we ran the loop bench once
on the extracted core at typical and N = 15 (``signoff sim
signoff/aaric.toml loop --corner tt_027C_1v80 --at ndiv=15`` on 2026-12-27,
on a copy of the code of c0d3a39 with ``dco_core`` listed with its layout
for the loop bench in place of its four leaves and the DCO priors' Tmax 1.3
times slower, neither committed, alone on 8 cores). The logic's package and
the trim table stayed those of the schematic. Its
DCO fit picked coarse code 116 at trim 8, and every loop row that it prints
held: 10 locked cycles, start error 371.9 ps, static error −4.7 ps, spur
−49.5 dBc with a drift of −6.5 ps, 10.544 mW and agreement 4.7%. The step
and lock decks took 596 and 622 s side by side, 49.7 and 47.8 s of ngspice a
reference period, so each deck of the drawn core stays near ten minutes, a
third of the 30 minutes a corner after which the specification asks for the
two-run form. The bench took 1023 s of wall time and 1893 s of CPU
(``cpu_s``), 1.54 times its 1229 s on the schematic in the clean-clone run
of c0d3a39. With the single run the bench had taken 2909 s on the extracted
core against 1724 s on the schematic (the drawn core note).

Scaled the same way from the run of c0d3a39 (loop 1.54 times its CPU time,
dco 2.41, buffer 1.47 to 2.9 and model 1.15, the ratios below for the
benches that were not run again), CI on the extracted core comes to about
400 CPU-minutes (386 to 416). The run of c0d3a39 spent 5.6 CPU-minutes a
minute on 8 cores, its eight runs a core thinning at the end of the rows and
in the faults; at that rate the extracted core's CI takes about 72 minutes
(69 to 74) on 8 cores, inside the 120 after which a landing is refused, over
the 45 that CI must keep, and at least 200 minutes on 2 cores. No list
schedule with the slots was made for it; the loop's decks hold two slots for
about ten minutes each on the drawn core, against the single run's 31 to 41
minutes. The move therefore still needs CI's CPU time cut by about 170
CPU-minutes to land on a machine of 2 cores.

Once the loop's benches hold the extracted core, we expected CI to take
about 454 CPU-minutes, 1.7 times the 270.6 of the run of d929f1e, with about 2
for the build, the unit tests and ``make timing``. Scaled the same way from
the run of 40a2978, whose loop runs are cheaper (loop 1.69, dco 2.41, buffer
1.47 to 2.9 and model 1.15 times their CPU time on the schematic), it comes
to about 390 to 420 CPU-minutes. The schedule below was not redone for it. On 8 cores the
schedule above gives about 112 minutes (108 to 116), inside the 120 minutes
after which a landing is refused but well over the 45 that CI must keep.
Without the slots it would give 73 minutes and pass 16 GB. On 2 cores CI
would take at least 227 minutes, nearly twice the 120, so the move cannot
land on such a machine as it stands.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes, d929f1e
     - CPU-minutes, extracted core
     - Longest run (min), d929f1e
     - Longest run under the slots (min, estimated), schematic / extracted
     - Time-out (min)
   * - loop
     - 4
     - 113.1
     - 190.8, scaled
     - 33.1
     - 44.7 / 72.1
     - 150
   * - dco
     - 3
     - 36.0
     - 86.7, measured
     - 15.5
     - 37.0 / 80.5
     - 165
   * - buffer
     - 11
     - 21.1
     - 61.1, measured
     - 3.4
     - 21.5 / 20.1
     - 45
   * - model
     - 3
     - 44.3
     - 51, measured
     - 15.1
     - 32.7 / 62.9
     - 130
   * - dco_sizing
     - 1
     - 3.6
     - 3.6, its own bare core
     - 3.6
     - 3.6 / 4.6
     - 30
   * - divider, models_check, logic, vmid, prescaler, offset
     - 14
     - 28.2
     - 28.2, no ring
     - 5.7
     - 5.7 / 5.7
     - 30
   * - faults: pump (1 model run), logic, divider (3 runs)
     - 5
     - 19.1
     - 26.9, the pump's measured
     - 4.8
     - 7.2 / 15.2
     - as their benches
   * - ring (``dco_core``), with its DRC, LVS, extraction and fault
     - 3
     - 3.2
     - 3.2, already extracted
     - 1.0
     -
     - 20
   * - whole ``.ci/run`` on 8 cores
     -
     - 270.6
     - about 454
     - 42.0
     - 56 / 112
     -

The extracted core's figures come from these runs:

- ``loop``: the bench at typical and N = 15 took 2909 s of CPU on the
  extracted core against 1724 s on the schematic (the drawn core note, the
  code sweep on the extracted core), and the other three runs are scaled by
  the same 1.69.
- ``dco``: 2179, 1684 and 1337 s at ss_125C_1v71, typical and ff_n40C_1v89
  (the same note, 2026-12-25). Run again at typical on 2026-12-26 it took
  26.5 minutes and 1572 s of CPU, with the same figures.
- ``model``: ``make trims`` took 50.9 CPU-minutes of user time at the three
  corners (the same note). At typical on 2026-12-26 it took 15.6 minutes and
  1263 s of CPU on 2 cores with the slots, with the note's figures at
  typical.
- ``buffer``: the 11 runs took 61.1 CPU-minutes and 1.94 GB a deck
  (2026-12-26). Each ran two decks, because the slower priors first picked a
  code at 802 MHz. With priors fitted to the extracted core most runs would
  need one, about 31 CPU-minutes.
- ``dco_sizing`` simulates its own copy of the schematic core without wire
  estimates, and the other benches hold no ring.

Each time-out in ``signoff/aaric.toml`` is at least twice the worst of its
bench's longest runs in the schedule, on the extracted core and on the
schematic, so the move does not need new ones. The slots stretch the longest runs of ``dco``, ``model`` and
``buffer`` most, since their whole-ring decks wait behind the loop's
transistor runs, which hold all four slots for 31 to 41 minutes on the
extracted core.

For the move to land on 2 cores, CI must come down to about 230
CPU-minutes. The largest parts on the extracted core are the loop's four
transistor runs (about 145 CPU-minutes), the dco sweeps at three corners
(87), the buffer's eleven runs (31 to 61) and the model's sweeps and jitter
runs.

Run of be74dd4
--------------

A clean clone of be74dd4, whose only change from c0d3a39 outside documents
is a rewrite of the loop bench's reset sources and result with the same
decks, took 51.5 minutes (3088 s) and 286.9 CPU-minutes (16897 s of user
and 319 s of system time) on the same machine from 03:04 on 2026-12-27,
alone on it: the rows in 2328 s, 62 of 63 items met as before, the faults in
599 s, every fault caught, SIGNOFF OPEN; then ``signoff/dco_core.toml``,
SIGNOFF PASS. Used memory peaked at 9.95 GB, 61 s into the run with 8
ngspice processes. Every figure of ``values.csv`` named in the README's
results equals that of c0d3a39. It is the twentieth recorded attempt on
``ci_time``: over the 45 minutes and over the 240 CPU-minutes.

Run of c0d3a39
--------------

A clean clone of c0d3a39, whose loop bench runs a step deck and a lock deck
on transistors side by side from the settled state with the logic started in
its run phase, whose model fits and step run beside those decks, and whose
DCO constants were generated again, took 50.1 minutes (3007 s) and 280.3
CPU-minutes (16524 s of user and 294 s of system time) on the same kind of
machine from 01:44 on 2026-12-27, alone on it: the rows of
``signoff/aaric.toml`` in 2347 s, 62 of 63 items met (the open one is
``dco_bare_high``), its faults in 509 s, every fault caught, SIGNOFF OPEN;
then ``signoff/dco_core.toml``, SIGNOFF PASS. Used memory peaked at 10.07 GB,
291 s into the run with 13 ngspice processes. Its CPU-minutes bench by bench
(longest run in seconds): ``loop`` 81.0 (1236), ``model`` 44.6 (1197),
``dco`` 32.0 (1303), ``flow`` 26.1 (707), ``buffer`` 21.2 (326),
``divider`` 14.4 (320), ``models_check`` 9.0 (559), ``vmid`` 7.2 (155),
``logic`` 5.9 (193), ``prescaler`` 5.7 (136), ``dco_sizing`` 4.0 (254),
``offset`` 3.5 (91), the pump, logic and divider faults 16.8, 7.4 and 0.9
(507), and the drawn core's ``ring`` 4.1 (89).

The loop bench's four runs ended 712 to 1236 s after they started, at 47 s,
where its longest run in the run of 60405db took 1580 s. Each run's two
decks took 273 to 442 s side by side, 22 to 35 s of ngspice a reference
period. The rows did not end sooner: with the loop's runs done by 1283 s,
the rows ran on at eight runs a core until 2393 s, and the last to start
were the dco bench at ss_125C_1v71 (759 to 2062 s, 1303 s, 796 s of CPU,
which waited for whole-ring slots while the loop's decks held two each) and
the models check (1834 to 2393 s). The CPU time, 280.3 against 285.0
CPU-minutes, sets the wall time at eight runs a core. It is the nineteenth
recorded attempt on ``ci_time``: over the 45 minutes and over the 240
CPU-minutes; a machine of 2 cores would take at least 140 minutes.

Run of 60405db
--------------

A clean clone of 60405db, whose flow bench asks the flow for its corners'
Liberty files in place of a list of its own, with the same figures, took
50.0 minutes (3003 s) and 285.0 CPU-minutes (16910 s of user and 188 s of
system time) on the same machine from 20:44 on 2026-12-26, alone on it: the
rows of ``signoff/aaric.toml`` in 2235 s, 61 of 62 items met as before, its
faults in 605 s, every fault caught, SIGNOFF OPEN; then
``signoff/dco_core.toml``, SIGNOFF PASS. Used memory peaked at 9.97 GB, 55 s
into the run with 8 ngspice processes. Every figure of ``values.csv`` was
equal, value by value, to the runs of 33c77e8 and f2a603c. Its CPU-minutes
bench by bench (longest run in seconds): ``loop`` 79.8 (1580), ``model``
51.4 (1111), ``flow`` 28.4 (722), ``dco`` 27.0 (791), ``divider`` 16.6
(399), ``buffer`` 15.4 (208), ``vmid`` 8.5 (174), ``models_check`` 7.3
(466), ``logic`` 7.2 (285), ``prescaler`` 6.7 (173), ``offset`` 4.0 (111),
``dco_sizing`` 3.1 (214), the pump, logic and divider faults 18.6, 10.4 and
1.0 (604), and the drawn core's ``ring`` 4.8 (101). The flow started 1417 s
into the rows and ended 1.6 minutes before the models check, which ended
them. It is the eighteenth recorded attempt on ``ci_time``: over the 45
minutes and over the 240 CPU-minutes; a machine of 2 cores would take at
least 143 minutes.

Run of 33c77e8
--------------

A clean clone of 33c77e8, which gives the ``flow`` bench up to four threads
and changes nothing else, took 53.4 minutes (3201 s) and 314.1 CPU-minutes
(18641 s of user and 204 s of system time) on the same machine from 19:35 on
2026-12-26, alone on it: the rows of ``signoff/aaric.toml`` in 2543 s, 61 of
62 items met as before, its faults in 500 s, every fault caught, SIGNOFF
OPEN; then ``signoff/dco_core.toml``, SIGNOFF PASS. Used memory peaked at
9.99 GB, 65 s into the run with 8 ngspice processes. Every figure of
``values.csv`` was equal, value by value, to the run of f2a603c. Its
CPU-minutes bench by bench (longest run in seconds): ``loop`` 88.9 (1865),
``model`` 58.2 (1257), ``dco`` 31.4 (769), ``flow`` 30.2 (807), ``buffer``
20.4 (269), ``divider`` 19.3 (433), ``logic`` 9.1 (352), ``vmid`` 8.7
(186), ``prescaler`` 8.7 (206), ``models_check`` 7.4 (471), ``offset`` 4.4
(113), ``dco_sizing`` 3.0 (196), the pump, logic and divider faults 15.5,
10.2 and 1.2 (499), and the drawn core's ``ring`` 4.1 (86). The loop, model
and dco benches took 1.6 times their CPU time in the run of f2a603c an hour
before, so the host was that much slower; the hypervisor's steal stayed
under 1% of the CPU time since boot (``/proc/stat``). The flow started 1589 s
into the rows and ended 2.5 minutes before the models check, which ended
them. Its four threads took about the CPU time of one thread in the run
before, scaled by the host's speed (19.0 x 1.6 = 30.4). It is the seventeenth
recorded attempt on ``ci_time``: over the 45 minutes and over the 240
CPU-minutes; a machine of 2 cores would take at least 157 minutes.

Run of f2a603c
--------------

A clean clone of f2a603c, which adds the ``flow`` bench (the logic through
the stock flow to its routed design on one thread) and takes ``make timing``
out of ``make test``, took 45.2 minutes (2712 s) and 213.1 CPU-minutes (12644
s of user and 145 s of system time) on the same kind of machine from 18:36 on
2026-12-26, alone on it: the rows of ``signoff/aaric.toml`` in 2091 s, 61 of
62 items met (the open one is ``dco_bare_high``, in ``signoff/pending``), its
faults in 501 s, every fault caught, SIGNOFF OPEN; then
``signoff/dco_core.toml``, SIGNOFF PASS. Used memory peaked at 9.98 GB, 45 s
into the run with 8 ngspice processes. Every figure of ``values.csv`` that the
run of 40a2978 has was equal, value by value, and the three flow rows were
added. Its CPU-minutes bench by bench (longest run in seconds): ``loop`` 54.8
(1048), ``model`` 36.4 (751), ``dco`` 19.4 (484), ``flow`` 19.0 (1174),
``buffer`` 12.6 (140), ``divider`` 11.4 (256), ``models_check`` 6.8 (410),
``logic`` 6.3 (214), ``vmid`` 5.9 (126), ``prescaler`` 4.6 (107),
``offset`` 3.1 (70), ``dco_sizing`` 2.7 (162), the pump, logic and divider
faults 15.7, 9.5 and 1.1 (499), and the drawn core's ``ring`` 3.6 (74). The
unchanged benches took about two thirds of their CPU time in the run of
40a2978 (``loop`` 0.64, ``model`` 0.71, ``dco`` 0.64), so the host was
faster again. signoff starts a bench's runs in the order in which the rows
first name it, and the flow rows come after those of the loop, model, dco,
buffer and logic benches, so the flow started 948 s into the rows, after
their 22 runs, and ended them: the last other run, the models check's, had
ended 8.3 minutes before it. It is the
sixteenth recorded attempt on ``ci_time``: within the 240 CPU-minutes and
12 s over the 45 minutes; a machine of 2 cores would take at least 107
minutes.

Run of 797616b
--------------

A clean clone of 797616b, which changes the layout script's form and not its
GDS, and no bench, took 64.9 minutes and 343.2 CPU-minutes on the same kind
of machine on 2026-12-26, with the rows of ``signoff/aaric.toml`` in 2830 s
against 2194 in the run of 40a2978, and its faults in 756 s against 515.
Used memory peaked at 9.98 GB. Every figure of ``values.csv`` was equal,
value by value, to the run of 40a2978 (compared with ``diff``), and the
verdicts were the same. The split bench by bench was not kept from this run.
The same code ran 1.27 times as much CPU time, so the host was slower again.
It is the fifteenth recorded attempt on ``ci_time``: over the 45 minutes and
over the 240 CPU-minutes.

Run of 40a2978
--------------

A clean clone of 40a2978, which holds the five whole-ring slots, the model
bench's cell decks one at a time, the time-step control shared by the fit's
sweeps and the loop's transistor decks, and the redrawn core with its two
wire rows, took 49.7 minutes (2983 s) and 270.2 CPU-minutes (16028 s of user
and 186 s of system time) on the same kind of machine from 14:25 on
2026-12-26, alone on it, with the hypervisor's steal under 1% of the
machine's CPU time since boot (``/proc/stat``): 2.5 minutes to build and run
``make timing``, the rows of ``signoff/aaric.toml`` in 2194 s and its faults
in 515 s, every fault caught, SIGNOFF OPEN; then ``signoff/dco_core.toml`` in
2.0 minutes, SIGNOFF PASS. Used memory peaked at 9.96 GB, 166 s into the
run with 8 ngspice processes. Its CPU-minutes bench by bench (longest run in
seconds, from its command file to its last file): ``loop`` 85.1 (1677),
``model`` 51.2 (1052), ``dco`` 30.4 (847), ``buffer`` 20.2 (277),
``divider`` 15.1 (336), ``logic`` 8.3 (283), ``models_check`` 6.5 (390),
``vmid`` 6.5 (136), ``prescaler`` 5.6 (128), ``offset`` 3.8 (82),
``dco_sizing`` 2.9 (174), the pump, logic and divider faults 15.8, 10.1 and
0.7 (515), and the drawn core's ``ring`` 4.9 (102). The ``loop`` bench took
28 CPU-minutes less than in the run of d929f1e, but the benches that did not
change took 1.65 to 1.8 times their CPU time there, and the slots and the
model bench's one cell deck at a time lengthened the rows by 2.2 minutes and
the pump fault's model run by 3.8. The host itself was slower: run alone on
the same machine straight after CI (``signoff sim signoff/aaric.toml divider
--corner ff_n40C_1v89``), the divider bench at ff_n40C_1v89 took 315 s, where
the longest of its three runs took 188 s in the run of d929f1e with the
other benches beside it. It is the fourteenth recorded attempt on
``ci_time``: over the 45 minutes and over the 240 CPU-minutes; a machine of 2
cores would take at least 135 minutes.

Run of d929f1e
--------------

A clean clone of d929f1e, which adds the drawn core and its own
configuration, ``signoff/dco_core.toml`` (make layout, DRC, LVS, extraction,
the ring bench at three corners and the layout fault), and changes no figure
of ``signoff/aaric.toml``, took 42.0 minutes (2518 s) and 270.6 CPU-minutes
(15963 s of user and 272 s of system time) on the same machine from 23:57,
with the hypervisor's steal at 0.6% of the CPU time: the rows of
``signoff/aaric.toml`` in 2062 s and its faults in 287 s, every fault caught
and every figure equal, value by value, to the run of cc45266; then
``signoff/dco_core.toml`` in about 80 s, SIGNOFF PASS. Its CPU-minutes bench
by bench (longest run in seconds): ``loop`` 113.1 (1983), ``model`` 44.3
(905), ``dco`` 36.0 (932), ``buffer`` 21.1 (202), ``divider`` 8.6 (188),
``models_check`` 5.7 (340), ``logic`` 4.6 (158), ``vmid`` 3.7 (78),
``dco_sizing`` 3.6 (216), ``prescaler`` 3.3 (80), ``offset`` 2.3 (48), the
pump, logic and divider faults 13.3, 5.2 and 0.6 (287), and the drawn core's
``ring`` 2.8 (58) with its DRC, LVS, extraction and fault under half a
CPU-minute. It is the thirteenth recorded attempt on ``ci_time``: within the
45 minutes, over the 240 CPU-minutes; a machine of 2 cores would take at least
135 minutes. The loop's benches do not run the extracted core yet; run on it
outside CI, the ``loop`` bench at typical took 1.7 times its CPU time here
(``doc/layout.rst``).

Run of 89aa5ee
--------------

A clean clone of 89aa5ee, which fits the behavioural PFD at the trim that each
model run takes, runs the models check on the blocks fitted at its corner and
holds the trim table that its generator returns unchanged, took 38.2 minutes
(2294 s) and 248.4 CPU-minutes (14639 s of user and 266 s of system time) on
the same machine from 18:49, with the hypervisor's steal under 1% of the CPU
time: rows in 1894 s, faults in 308 s, every fault caught. It ended in
SIGNOFF FAIL for one item alone: ``lock_n10``, which read 11 locked cycles
there, still stood in ``signoff/pending``, and signoff fails a pending row
under which nothing fails. Its CPU-minutes bench by bench (longest run in
seconds): ``loop`` 104.2 (1819), ``model`` 40.4 (835), ``dco`` 32.7 (830),
``buffer`` 18.2 (172), ``divider`` 8.4 (186), ``models_check`` 5.3 (320),
``logic`` 4.7 (159), ``vmid`` 3.3 (71), ``dco_sizing`` 3.2 (192),
``prescaler`` 3.1 (73), ``offset`` 2.1 (43), and the pump, logic and divider
faults 14.4, 5.6 and 0.7 (308), 246.3 in all against the 248.4 that
``/usr/bin/time`` counted. Against the run of 0d11dff the models check took
1.7 CPU-minutes more, for its fit of the pump bit by bit, the PFD, the flop
and the bias at typical, and the ``model`` bench and its fault 3.8 less. It is
the tenth recorded attempt on ``ci_time``: within the 45 minutes, over the 240
CPU-minutes, and a machine of 2 cores would take at least 124 minutes. The
run of ba9fe34 that the README gives, which differs from it in
``signoff/pending`` and a failure note, is the eleventh: the same figures,
40.6 minutes and 270.2 CPU-minutes, on the same machine straight after it. The twelfth, of cc45266, which makes the pump trims a required argument of
``model.fit_blocks``, read the same figures in 40.1 minutes and 265.4
CPU-minutes.

Run of 2ef7f5d
--------------

A second clean clone, of 2ef7f5d, whose code differs from 0d11dff in the
structure of three Python functions (the trim table's printout, the divider
fits' submission and the jitter estimate's calls) and in no figure, ran on the
same machine from 13:46 and took 85.6 minutes and 422.6 CPU-minutes: rows in
4601 s, faults in 313 s, SIGNOFF OPEN, every fault caught and every row's
figure as in the run of 0d11dff. Through its rows the hypervisor took about a
fifth of the machine's CPU time (steal in ``/proc/stat``: 19% from 14:13 to
15:05), and the benches took 1.8 to 4.5 times their wall time and 1.5 to 4.6
times their CPU-minutes in the run of 0d11dff; the ``loop`` bench's slowest
run, at ff_n40C_1v89, took 4560 s, 76 of its 90 minutes. The faults, after the
steal had fallen, took 313 s. It is the ninth recorded attempt on
``ci_time``, and over both bounds. Its CPU-minutes bench by bench (longest run
in seconds): ``loop`` 182.6 (4560), ``model`` 78.5 (2363), ``dco`` 52.4
(1985), ``buffer`` 28.8 (385), ``divider`` 16.1 (373), ``vmid`` 14.2 (286),
``models_check`` 10.2 (672), ``prescaler`` 7.2 (197), ``logic`` 6.2 (265),
``dco_sizing`` 5.3 (370), ``offset`` 3.4 (133), and the pump, logic and
divider faults 14.5, 5.8 and 0.8 (313).

Run of 0d11dff
--------------

The README's CI time table gives this run bench by bench: 37.3
minutes (2240 s) and 249.5 CPU-minutes, rows in 1824 s and faults in 319 s,
SIGNOFF OPEN with every fault caught and every figure equal to the run of
75df046. signoff started the ``loop`` bench's four runs, the ``dco`` run at
typical and the three ``model`` runs first (0 s), since they are the first
rows. The ``model`` runs ended at 814 to 884 s, and the ``dco`` runs at ss
and ff started on their cores at 702 and 815 s. The ``loop`` runs, each one
deck at a time, took 1372 s (typical, N = 10), 1555 s (ss_125C_1v71), 1616 s
(typical, N = 15) and 1823 s (ff_n40C_1v89), the last ending with the rows.
The buffer's samples, the logic, the divider, the prescaler, the offset, the
vmid decks, ``dco_sizing`` and the models check ran from 839 to 1790 s on the
cores that the model and dco runs left. Under the faults, which started
together, the divider's three runs took 20 s at most, the logic bench 198 s
and the model bench at typical under the pump fault 317 s, with 16.4
CPU-minutes.

This is the eighth recorded attempt on ``ci_time``: the wall time is within
the 45 minutes, but the 249.5 CPU-minutes are over 240, and a machine of 2
cores would take at least 125 minutes, over the 120 after which a landing is
refused.

Run of 75df046
--------------

In the clean-clone run of 75df046 (2026-12-25) ``.ci/run`` took 59.7 minutes on 8 cores (3581 s): about 2 minutes to build, test the units and run ``make timing``, 44.2 for the rows (signoff's spec check, 2649 s) and 13.7 for the three planted faults (821 s). ``/usr/bin/time`` over the whole of ``.ci/run`` counted 19680 s of user and 188 s of system time in its child processes, 331 CPU-minutes, so a machine of 2 cores would need at least 166 minutes. Both are over the 45 minutes and 240 CPU-minutes that CI must keep (200 is the aim), and the 2-core figure is over the 120 minutes after which a landing is refused, so ``ci_time`` stays in ``signoff/pending``. On 8 cores the run is inside the 120 minutes. Two clean clones before it, of b343c7d and 90d8056, which differ from 75df046 in ``signoff/pending`` and the documents alone, read every row the same (rows in 3162 and 2949 s); each ended its rows in SIGNOFF FAIL, because ``lock_n10`` was not yet listed under its key, and each was stopped by hand in its faults.

- Rows. signoff starts the runs in the order of the rows. The ``loop`` bench's four runs started 8 to 13 minutes after the first run (480 to 762 s), behind the ``dco``, ``buffer`` and ``model`` runs, and took 1546 to 2123 s: the DCO fit at the run's N, then the settling run beside the open-loop run and the cell fit (156 to 346 s each), then the transistor run of 22 reference periods at 48.5 to 67.6 s a period (1067 to 1487 s) with the model's phase step beside it. The last, at ff_n40C_1v89, ended 44.2 minutes after the first run, with the rows.
- Faults. A fault reruns its row at every corner, with the cores shared among the faults. The pump fault's three model runs went two at a time (two of 767 and 1020 s of CPU, then 864 s at ff_n40C_1v89), 820 s in all; the divider's fault took 51 s a run and the logic's 146 s.

Each Python bench prints ``cpu_s``, the CPU time of its own process and of its child processes (ngspice, Icarus and the compilers). The decks run one ngspice thread each, so their time is the span from the start of the run to its last file, read from the run folder, an upper bound on a shared machine; the rows below add to 335 CPU-minutes against the 331 that ``/usr/bin/time`` counted. The wall time is that of the bench's longest run in that run, and each time-out is at least twice it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU-minutes
     - Run of fe905a3
     - Longest run (s)
     - Time-out (min)
     - Source of the time
   * - loop
     - 4 (3 in the run of fe905a3)
     - 125.0 (N = 15: 98.4)
     - 103.0
     - 2123
     - 90
     - ``cpu_s``
   * - model
     - 3
     - 44.1
     - 49.6
     - 963
     - 50
     - ``cpu_s``
   * - dco
     - 3
     - 39.3
     - 41.1
     - 863
     - 40
     - ``cpu_s``
   * - buffer
     - 11 (typical and 10 samples)
     - 22.2
     - 24.1
     - 395
     - 30
     - ``cpu_s``
   * - divider
     - 3
     - 16.6
     - 21.5
     - 414
     - 30
     - run span
   * - vmid
     - 3
     - 6.8
     - 6.6
     - 143
     - 30
     - run span
   * - logic
     - 1
     - 6.8
     - 5.7
     - 145
     - 30
     - ``cpu_s``
   * - models_check
     - 1
     - 6.3
     - 6.6
     - 246
     - 30
     - ``cpu_s``
   * - prescaler
     - 3
     - 4.7
     - 5.0
     - 109
     - 30
     - run span
   * - dco_sizing
     - 1
     - 3.8
     - 4.0
     - 230
     - 30
     - ``cpu_s``
   * - offset
     - 3
     - 3.5
     - 3.8
     - 74
     - 30
     - ``cpu_s``
   * - faults: pump (3 model runs), logic, divider (3 runs)
     -
     - 44.2, 8.8, 2.5
     - 45.1, 7.8, 2.8
     - 567
     - as their benches
     - ``cpu_s``, run span
   * - whole ``.ci/run``
     -
     - 331.1
     - 320.0
     - 3581
     -
     - ``/usr/bin/time``


The ``loop`` bench now runs a fourth point, typical at N = 10, for its rows there, 26.6 CPU-minutes and about 31 minutes of wall time beside the other three; without it the bench took 98.4 CPU-minutes, against 103.0. The model bench, whose deck now bridges each of the logic's lines alone, took 44.1 CPU-minutes against 49.6. What is left cannot come under 240 CPU-minutes on this machine under the same rules: the four transistor loops run 27 reference periods each (the open-loop run to the fifth edge and the 22 of the closed run, which its step response, lock count and 12-period spur window need), about 87 CPU-minutes of the ``loop`` bench's 125 (their wall times, on one thread each), its fits, settling, open-loop and model runs about 38 more, the model and its fault 88, the sweeps of the ``dco`` bench (about 80 codes a corner on the whole matrix) 39, and the buffer's eleven runs and the decks 71 beside them. Each ngspice run of ``dco_core`` holds about 1.34 GB and the whole PLL 1.57 GB; the largest process of the run above held 1.58 GB.

The attempts, each a clean clone on 8 cores: 125c897, 51 minutes and 297 CPU-minutes; bbdacf5, with results shared between benches, 48 and 278; c1cbbb5, with the store removed and ngspice's device bypass, 50.6 and 285, failed at ff_n40C_1v89 in the model bench; 0cdd2cc, rows in 47.3 minutes, then a fault run stalled on the divider line's breakpoints and the run was stopped 27 minutes into the faults; fe905a3, 61 and 320; b44666c, the same code, 51.8 and 265; 75df046, with the loop at N = 10 added, 59.7 and 331.

What changed against the run of fe905a3, with no row, corner, sample or fault removed:

- The transistor loop, its settling run and the loop bench's model step run at the table's trim for the band of the run (they held trim 8), and the loop bench's cell fit makes its near-zero slice at that trim.
- The loop bench runs at typical and N = 10 too, with the rows ``agreement_n10``, ``lock_n10``, ``spur_n10`` and ``static_error_n10``.
- The model deck bridges each of the logic's 276 lines into the analog deck alone, where it bridged them 32 at a time: a cold start at typical and N = 15 wrote the same waveforms byte for byte and took 125.5 s against 131.6 (by hand, 2026-12-25; ``doc/loop_model.rst``).
- The trim table's band group 0 takes trim 6 where it took 4 (``make trims``, 2026-12-25).
- The logic bench runs six more cases, cold starts with trim 15 written to every band group, and prints the twin's shortest fout/4 period for its rows.

What changed before, between the runs of a07a998 and fe905a3, with no row, corner, sample or fault removed:

- No results are shared. ``aaric/shared.py`` and the ``settle`` bench are gone: the settling rows read the ``loop`` bench's own settling run (``loop.settle_locked_cycles``), and the model rows of both ratios come from one ``model`` run a corner, which fits the cells once, sweeps the DCO's coarse codes once for both targets, fits the divider's delay at each N, and runs the model at N = 10 and 15 side by side. The ``loop`` bench makes its own DCO fit at its N and its own cell fit at the table's trim for its band, from the pump's near-zero slice, without the bit-by-bit pump deck that only the model's trim table needs.
- The model's cold starts and the settling runs take a time step of 80 ps (50 a cycle of fout/4 at the flow's 250 MHz ck4 clock); the phase steps, whose fitted correction sets the bandwidth rows and the agreement, keep 50 steps a DCO cycle (``doc/loop_model.rst``). The model's ring makes no waveform at fout: its edges are the whole cycles of its phase.
- The open-loop run stops at 45 ns, and where the word's integer in place differs from the open-loop run's, the reference is placed against divided edges carried from that run rather than from a second open-loop run (``doc/failures/loop-start-integer.rst``).
- The divider deck's frequency searches count 4 periods a run (its 750 MHz figures keep 8), and the vmid deck steps 50 ps where it stepped 20.
- The model's divider delay line is matched at both ends. Open at its end, it multiplied ngspice's breakpoints until runs stalled on steps of 1e-17 s: a cold start at ff, N = 10 took 959 s in the run of 0cdd2cc, and one under the pump fault 1831 s (``doc/failures/model-line-breakpoints.rst``).
- ngspice's device bypass (``options = "bypass=1"``), tried in the run of c1cbbb5, is not used: it cut the benches' time by 11 to 20% but bent the pump's charge at ff_n40C_1v89, and the model bench failed there.

Tried and not kept (each by hand with ``signoff sim`` or on a bench's own decks, 2026-12-23 to 2026-12-25):

- ``set xtrtol=7`` in the transistor decks alone, with the fit's sweeps stepped as before: the closed run took 35% less time, but the static error read 53 ps, the spur −39.5 dBc and the frequency in place 1.7 MHz lower at typical. The transistor decks now set it together with the fit's row-sweep step (``doc/loop_model.rst``, time step), which is kept.
- The buffer at 50 time steps a cycle read the duty 0.03 to 0.09 points low, and 100 steps saved no time, so it keeps 150.
- The dco bench at one ring cycle a code read the fine span 3.9% and every cell on 0.4% high.
- Softer ck4 edges in the DCO model saved 11% and raised the settled phase noise; a model step of 160 ps read a settled rms error of 18.8 ps.
- No RC on the enable lines saved no time.
- ngspice's Sparse solver for the behavioural decks stalled as KLU did on the pump fault's cold start, and a line with breakpoint thresholds of 10 (``rel=10 abs=10``) moved the phase step's record by up to 11 ps a cycle.
- The ring's stage counts in the model deck as one B-source sum of the enable lines each (a G-element sum): the model bench at typical took 6.6% less time, but its figures moved through the sum's rounding, the bandwidth at N = 10 to 2.855 MHz against 3.005 and the lock time at N = 10 to 12.088 us against 13.488 (``signoff sim``, 2026-12-25).

The figures of every row in the run of fe905a3 and in the run of 75df046, side by side (the values that ``signoff`` wrote to ``build/signoff/aaric/spec/values.csv``; a range is that of the buffer's 10 samples or of the offset's two trims):

.. list-table::
   :header-rows: 1

   * - Row
     - ss_125C_1v71, fe905a3 / 75df046
     - tt_027C_1v80, fe905a3 / 75df046
     - ff_n40C_1v89, fe905a3 / 75df046
   * - dco_low
     - 187.0 / 187.0
     - 261.66 / 261.66
     - 360.45 / 360.45
   * - dco_high
     - 1237.66 / 1237.66
     - 1669.68 / 1669.68
     - 2280.63 / 2280.63
   * - fine_span
     - 1.982 / 1.982
     - 2.111 / 2.111
     - 2.237 / 2.237
   * - duty
     - –
     - 49.728 to 51.003 / 49.728 to 51.003
     - –
   * - bandwidth_n10
     - 2.521 / 2.521
     - 3.005 / 3.005
     - 1.947 / 2.188
   * - bandwidth_n15
     - 2.551 / 2.551
     - 2.453 / 2.453
     - 2.512 / 2.512
   * - peaking_n10
     - 0.52 / 0.52
     - 0.542 / 0.542
     - 0.872 / 0.619
   * - peaking_n15
     - 0.547 / 0.547
     - 0.829 / 0.829
     - 0.769 / 0.769
   * - lock_time_n10
     - 12.168 / 12.748
     - 13.488 / 13.488
     - 11.208 / 11.068
   * - lock_time_n15
     - 11.008 / 10.888
     - 11.048 / 11.048
     - 10.888 / 10.948
   * - jitter
     - –
     - 5.1 / 5.1
     - –
   * - jitter_stretch
     - –
     - 5.1 / 5.1
     - –
   * - lock_typical
     - –
     - 9.0 / 10.0
     - –
   * - lock_corners
     - 10.0 / 10.0
     - 9.0 / 10.0
     - 12.0 / 12.0
   * - lock_start
     - 368.3 / 357.2
     - 362.1 / 367.7
     - 360.9 / 382.1
   * - settle_corners
     - 111.0 / 113.0
     - 67.0 / 91.0
     - 61.0 / 63.0
   * - spur
     - -46.0 / -44.2
     - -43.9 / -42.3
     - -44.6 / -43.1
   * - static_error
     - 1.3 / -0.3
     - 3.1 / 4.8
     - 7.0 / 12.9
   * - power
     - –
     - 8.583 / 8.561
     - –
   * - agreement
     - 7.0 / 5.3
     - 9.4 / 9.2
     - 11.3 / 12.8
   * - logic_bench
     - –
     - 0.0 / 0.0
     - –
   * - logic_cases
     - –
     - 75.0 / 81.0
     - –
   * - logic_reset
     - –
     - 0.0 / 0.0
     - –
   * - dco_step
     - 4.511 / 4.511
     - 6.312 / 6.312
     - 9.038 / 9.038
   * - dco_kdp
     - –
     - 0.4203 / 0.4203
     - –
   * - dco_power
     - –
     - 7.636 / 7.636
     - –
   * - div_ratio_n10
     - 10.0 / 10.0
     - 10.0 / 10.0
     - 10.0 / 10.0
   * - div_ratio_n15
     - 15.0 / 15.0
     - 15.0 / 15.0
     - 15.0 / 15.0
   * - div_duty
     - 46.5779 / 46.5779
     - 46.66 / 46.66
     - 46.6588 / 46.6588
   * - div_fmax
     - 1.54167 / 1.54167
     - 1.53125 / 1.53125
     - 1.6 / 1.6
   * - div_power
     - –
     - 0.0746697 / 0.0746697
     - –
   * - presc_ratio
     - 4.0 / 4.0
     - 4.0 / 4.0
     - 4.0 / 4.0
   * - presc_ratio_top
     - 4.0 / 4.0
     - 4.0 / 4.0
     - 4.0 / 4.0
   * - presc_duty
     - 49.9408 / 49.9408
     - 50.0441 / 50.0441
     - 50.0159 / 50.0159
   * - presc_duty_top
     - 49.8637 / 49.8637
     - 50.1122 / 50.1122
     - 50.0362 / 50.0362
   * - presc_fmax
     - 2.54167 / 2.54167
     - 2.3125 / 2.3125
     - 2.275 / 2.275
   * - presc_power
     - –
     - 0.0326364 / 0.0326364
     - –
   * - buffer_power
     - –
     - 0.2144 / 0.2144
     - –
   * - offset
     - -6.45 to -0.07 / -6.45 to -0.07
     - -4.42 to -4.05 / -4.42 to -4.05
     - -9.71 to -4.89 / -9.71 to -4.89
   * - vmid_step
     - 2.0171 / 2.0171
     - 2.61473 / 2.61473
     - 3.49447 / 3.49447
   * - vmid_enable
     - 0.541001 / 0.541001
     - 0.535446 / 0.535446
     - 0.576274 / 0.576274
   * - vmid_settle
     - 2.2 / 2.2
     - 2.1 / 2.1
     - 1.95 / 1.95
   * - vmid_enable_settle
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - pump_model_charge
     - –
     - -4.21 / -4.21
     - –
   * - pfd_model_charge
     - –
     - -3.42 / -3.42
     - –
   * - bias_model_charge
     - –
     - -0.25 / -0.25
     - –
   * - chain_charge
     - –
     - 5.13 / 5.13
     - –
   * - reset_pulse
     - –
     - 9.65 / 9.65
     - –
   * - flop_decision
     - –
     - 1.0 / 1.0
     - –
   * - dco_bare_high
     - 1435.3 / 1435.3
     - –
     - –
   * - agreement_n10
     - –
     - – / 12.6
     - –
   * - lock_n10
     - –
     - – / 2.0
     - –
   * - spur_n10
     - –
     - – / -40.0
     - –
   * - static_error_n10
     - –
     - – / -17.2
     - –
   * - ck4_peak_model
     - – / 191.7
     - – / 209.1
     - – / 193.5
   * - ck4_peak_twin_ss
     - –
     - – / 220.3
     - –
   * - ck4_peak_twin_tt
     - –
     - – / 226.6
     - –
   * - ck4_peak_twin_ff
     - –
     - – / 210.9
     - –


The rows of the block benches, the DCO, the jitter and the logic read the same. The loop's rows moved with its trim, 8 before and now the table's 10, 7 and 6 at ss_125C_1v71, typical and ff_n40C_1v89, each within its row. The model's rows moved at ff_n40C_1v89 and N = 10, whose band took trim 6 where it took 4 (bandwidth 1.947 to 2.188 MHz, peaking 0.872 to 0.619 dB), and in the lock times of the cold starts that pass through band group 0 in the search (12.168 to 12.748 us at ss_125C_1v71 and N = 10, the others by 0.06 to 0.14 us). The loop's figures move with changes that barely reach it: ``signoff sim`` of the loop bench at the table's trims before band group 0 moved (2026-12-25), whose decks differ from this run's only in the trim lines' value over the first nanoseconds, read the agreement 1.9, 9.2 and 15.5% where this run read 5.3, 9.2 and 12.8%, the spur −43.2, −42.3 and −40.4 dBc where it read −44.2, −42.3 and −43.1, and at typical and N = 10 6.6% and 9 locked cycles where it read 12.6% and 2. That spread is the noise of these figures. Every row that was met before is met; ``lock_n10`` is new and unmet.
