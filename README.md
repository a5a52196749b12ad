# sursig

sursig sizes and builds the first stage of a SHA-less pipeline ADC on the SKY130A kit. The stage
is a differential flip-around MDAC with 1.5 bits per stage, a two-stage folded-cascode Miller OTA,
switched-capacitor common-mode feedback, two dynamic comparators with built-in thresholds and a
bootstrapped NMOS input switch, on nfet_01v8_lvt, pfet_01v8_lvt and cap_mim_m3_1 at 1.5 V. It
converts at 20 MS/s with a full scale of 1.6 Vpp differential.

The OTA, its bias and its switched-capacitor CMFB are sized by `sursig size` from the specification
and built through the whole flow. The tool sizes two forms of the OTA, with a class-A and with a
class-AB second stage, ranks them, and writes the chosen class-AB form with its CMFB to
specs/ota.toml and the class-A form to specs/ota_class_a.toml. A typed generator writes their
netlists and layouts, and `signoff` checks DRC, LVS and extraction with wire resistance and
capacitance of both forms, the bias and the CMFB, and the chosen OTA's benches with its CMFB after
extraction. The other cells, benches and views are listed as open items in signoff/pending.

## 1. Commands

Two commands serve a fresh machine. Each sets up what it needs, a Python 3.11 virtual
environment in .venv with the packages of pyproject.toml.

| Command       | What it does                                                                                  |
|---------------|-----------------------------------------------------------------------------------------------|
| `make design` | sizes the OTA, its bias, CMFB and network from the specification (`make size`), writes their netlists and layouts, runs DRC, LVS and extraction, and runs the ota_ac bench on the extracted OTA at tt_27 |
| `make test`   | runs pytest, then `signoff run signoff/mdac.toml` (tt_27, ss_85 and ff_85)                     |

Other targets are `make size` (specs/ota.toml, specs/ota_class_a.toml and doc/sizing.rst from the
specification's limits and the choices of specs/stage.toml), `make parasitics` (the last section of
doc/sizing.rst, the drawn OTA's wiring at its inner nets), `make check-prediction` (the sizing's promised gain, f_u,
loop crossover, noise parts and current against ngspice at tt_27), `make netlist`, `make gds`,
`make tables` (the gm/ID tables of both lvt devices at tt_27, ss_85, ff_85 and ss_m40 in data/gmid,
with the drain noise), `make check-guard` (the guard-ring check of the OTA's input pair), `make
pvt` (every corner and both crossings, outside CI), `make startup` (the OTA and CMFB from a supply
ramp at ss_m40 and ff_85, on the schematic) and `make corners` (the pvt and start-up runs and
doc/corners.rst).

## 2. Tools

The project needs ngspice 45, Magic, netgen, KLayout 0.30, the SKY130A kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges DRC, LVS, extraction, the specification rows and the
planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, signoff/pending, which CI prints.

## 3. Tree

The table lists where each part lives.

| Folder          | Contents                                                                    |
|-----------------|-----------------------------------------------------------------------------|
| specs/          | the designer's choices (stage.toml) and the sized OTA, bias, CMFB and network (ota.toml and ota_class_a.toml, generated) |
| data/gmid/      | generated gm/ID tables, committed with the command that made them           |
| data/parasitics/ | the OTA's wiring resistors per net at an earlier commit, generated          |
| sursig/cells/   | the cells' devices and netlist writers                                      |
| sursig/layout/  | the drawing primitives, their rules, and the row-and-channel assembler      |
| sursig/sizing/  | the sizing tool: the specification, operating points from the tables, the sizing steps |
| sursig/checks/  | the guard-ring check and check-prediction                                   |
| sursig/gmid/    | the gm/ID sweeps and the table lookup                                       |
| sursig/views/   | writers of documents and plots from runs and tables                         |
| netlists/       | generated schematics, committed                                             |
| benches/        | ngspice benches                                                             |
| signoff/        | the run configurations, the locked limits and the pending list              |
| doc/            | the design-review table, the corner figures and the sizing study            |
| tests/          | pytest; tests/cases holds generator inputs, tests/faults the planted faults |

## 4. CI time

CI runs on the developer's machine, which has 8 cores here and may have 2. The plan budgets
100 CPU-min for the whole stage and 20 min of wall time on 8 cores, of which builds and pytest
take 8 CPU-min (architecture section 8). `.ci/run` prints pytest's time, each signoff check's
time and the CPU time of each bench run at each corner, which each bench prints from the
kernel's count for its ngspice process (benches/run_cpu.py), and the CPU time of the whole run.
Nothing gates on time.

The table gives the figures before and after the repairs of CI's time, each from a clean clone
of main with an empty HOME on this 8-core machine.

| Part                              | Commit b0211d7             | Commit 5674119            |
|-----------------------------------|----------------------------|---------------------------|
| `.ci/run`, wall                   | 34 min                     | 7.4 min (443 s)           |
| `.ci/run`, CPU                    | 84 CPU-min                 | 36.7 CPU-min              |
| pytest                            | 576 tests, 18 min, one process | 726 tests, 52 s, one worker a core |
| test_size_regenerates_the_committed_files | 373 s              | 11.6 s, run alone         |
| `make size`, one core             | 309 s                      | 13.4 s idle, 27 s loaded  |
| signoff spec, 3 corners, wall     | 814 s                      | 285 s                     |
| ota_ac, a corner                  | 308 to 415 s               | 219 to 265 CPU-s          |
| ota_loop, a corner                | 292 to 374 s               | 167 to 190 CPU-s          |
| sampled_noise, a corner           | 180 to 280 s               | 40 to 53 CPU-s            |
| cm_loop, a corner                 | 77 to 111 s                | 29 to 43 CPU-s            |
| ota_refresh, a corner             | not given                  | 41 to 48 CPU-s            |
| faults                            | 70 s                       | 62 s                      |
| OTA wiring resistors              | 27,825                     | 7,852                     |

The earlier figures are those that the third review measured; the bench times there are wall
times of runs that shared the machine. The later ones are one run's, with each bench's CPU time
as it printed it. The benches on the OTA's extraction take most of the time, and about 27
CPU-min of the 36.7 are theirs. The OTA-level benches leave CI once the stage's own benches
hold their rows, so the whole stage's figure is still to come.

The supplies' repair was meant to move only the run time. The table gives ota_loop on the
extracted netlists at the CI corners, by `signoff sim signoff/mdac.toml ota_loop`, at commit
b0211d7 and at commit dd951f5, whose OTA differs from it only by the supplies drawn in few
pieces. The bench there also prints vbn and its run time, and uses KLU in ota_ac and
sampled_noise, none of which changes the circuit.

| Corner | Step error (mV)  | Step peak (mV)  | OTA noise (uVrms) | Supply (mA)     |
|--------|------------------|-----------------|-------------------|-----------------|
| tt_27  | 1.529 and 1.538  | 1.523 and 1.538 | 84.16 and 84.08   | 0.828 and 0.823 |
| ss_85  | 0.137 and 0.107  | 0.721 and 0.711 | 88.71 and 88.70   | 0.834 and 0.830 |
| ff_85  | 0.192 and 0.333  | 0.954 and 0.954 | 94.49 and 94.48   | 0.865 and 0.860 |

The step error at ff_85 moved by 0.14 mV because the read there falls where the residue still
rings (design review P2), and its peak after the read did not move.
