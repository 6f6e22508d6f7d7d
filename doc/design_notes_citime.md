# Isaram design notes: long runs and CI time

Each failure met while shortening the whole-macro runs, with its cause and its fix. All runs
are schematic runs (nothing is drawn), of one bench at one corner with `signoff sim` unless a
note names another run.

## Wake bench

**A maximum step of 2 ns or 5 ns lost the stored data.** wake at tt with a maximum time step
of 5 ns, and again with none: every checked read was wrong, the read before power-down as
well (all 17 reads). With 2 ns, 16 of the 17 reads were wrong. A run of the same deck to
300 ns with cell nodes saved showed every bitcell on its other stable state after one step of
3.9 ns (90.2 to 94.2 ns), taken while the header brought VDDP up from reset, with VDD steady
at 1.8 V. The same run with a 1 ns step kept every cell. Cause: in a step that long the
cells' node capacitance weighs little against their own gain, and the solver's iterations
settled on a flipped array, which solves the circuit's equations as well as the stored one.
Fix: the wake deck keeps its 1 ns maximum step. The pattern and ripple decks take 5 ns, because
no data is stored yet when their header first turns on, and their figures at tt and ss_cold
matched those of a 1 ns step (errors, read power within 0.11 %, margins within 0.5 mV).

**The operating point took minutes with .ic on both nodes of each cell.** The first wake run
with the checkerboard set by .ic (q and qb, 512 nodes) took 16 minutes at tt. The run's own deck, stopped at 0.3 ns and
timed by ngspice's `rusage`, spent 145 s on the operating point with q and qb set and 54 s
with q alone. Cause: ngspice holds an .ic node through every operating-point iteration by
clearing its matrix row, which looks up every node of the circuit in that row, so the cost
grows with the number of .ic nodes times the size of the macro. Fix: .ic on q alone, each
cell's own inverter setting qb. The run then took 10 minutes at tt with the same figures
(t_wake_ns 161.20 against 161.16, no error). The standby deck's 512 .nodeset lines cost its
operating point 101 s in the same way (73 s with q alone, ngspice op runs of its deck at tt).
They are left as they are, since standby runs at one corner only.

## CI time

**The long runs still hold CI over its 30-minute aim.** The aim is about 30 minutes on 8 cores
and the hard limit 120 minutes. The last clean-clone CI run took 40. Each whole-macro time point
costs about 0.08 to 0.1 s whatever the circuit does, so the minutes follow the time points.
The wake run is now shorter (its data set by .ic, its clock stopped while off, 6681 points
against the pattern's 8970 at a 1 ns step), pattern and ripple take a 5 ns maximum step, and
`make test` sizes `signoff run -j` from the cores and the memory available. The ripple now runs
the whole pattern and is as long as the pattern; its 21 ns ripple adds about 18 % to the
pattern's time points.

The single runs below were made with `signoff sim`, three of them at a time, beside other runs
on the machine (load average 3 to 8 on 8 cores); none ran alone. Minutes are wall time.

| bench | maximum step | corner | time points | minutes | figures |
|---|---|---|---|---|---|
| pattern | 1 ns | tt | 8970 | 15.7 | errors 0, 210.62 uW |
| pattern | 5 ns | tt | 7613 | 12.7 | errors 0, 210.39 uW |
| pattern | none | tt | 7579 | 12.7 | errors 0, 210.47 uW |
| pattern | 1 ns | ss_cold | 9020 | 15.8 | errors 0, 163.62 uW |
| pattern | 5 ns | ss_cold | 7795 | 14.4 | errors 0, 163.57 uW |
| ripple | 1 ns | tt | 10025 | 17.1 | errors 0, 88.28 / 364.77 mV |
| ripple | 5 ns | tt | 9012 | 14.0 | errors 0, 88.35 / 365.27 mV |
| ripple | none | tt | 9012 | 13.3 | errors 0, 88.35 / 365.27 mV |
| ripple | 1 ns | ss_cold | 10048 | 15.9 | errors 0, 78.92 / 334.63 mV |
| ripple | 5 ns | ss_cold | 9088 | 16.1 | errors 0, 78.92 / 334.66 mV |
| wake, .ic on q and qb | 1 ns | tt | 6680 | 16.2 | t_wake 161.16 ns, errors 0 |
| wake | 1 ns | tt | 6681 | 10.1 | t_wake 161.20 ns, errors 0 |
| wake | 2 ns | tt | 5498 | 8.1 | 16 of 17 reads wrong |
| wake | 5 ns | tt | 4893 | 8.1 | every read wrong |
| wake | none | tt | 4744 | 8.4 | every read wrong |
| wake | 1 ns | ss_cold | 6662 | 10.8 | t_wake 162.55 ns, errors 0 |

The ripple margins are the least read-1 and read-0 margins at SAE.

`signoff run signoff/isaram.toml --only spec -j 3` on the adopted decks took 69 minutes (4161 s),
beside other runs on the machine, with every row met that has a bench. The minutes of its runs,
from each run folder's file times, are given below.

| runs | minutes a run | sum |
|---|---|---|
| pattern, five corners | 11.5 to 13.8 | 62.2 |
| ripple, five corners | 13.5 to 15.5 | 71.5 |
| wake, five corners | 8.7 to 10.7 | 48.0 |
| offset, 30 samples | 0.2 to 0.3 | 8.3 |
| access, five corners | 0.3 to 0.5 | 2.1 |
| standby, vref_step, write_margin, sa_iso, header_ramp | under 1.5 | about 3 |

The runs add up to about 197 minutes. On a machine with 2 cores and room for two runs, `make
test` would then take about 100 minutes (the sum over two, with a minute for the netlists and
pytest), under the 120-minute limit but far over the aim. This is an estimate from runs that
shared the machine, not a run on 2 cores. On 8 cores with six runs side by side the same sum
gives at least 33 minutes, and the 15 long runs of 9 to 16 minutes in six slots make about 35
to 40 minutes likely; this was not run.
