# bay-miller

bay-miller is a C++17 characteriser for sky130_fd_sc_hd drivers. It re-characterises cells with
ngspice at corners the kit does not ship and writes one Liberty file per cell and corner. A later
release turns coupled met2 bus wiring into decoupled min and max SPEF models by the switch-factor
method. Every number it writes comes from its own ngspice runs on the kit's transistor netlists and
tt device models; no table value is taken from the kit's Liberty.

## 1. Set-up and use

Two commands do all the set-up on a fresh machine of this image. Each installs the Debian packages
that are missing, checks the tools of the image and builds the tool.

| command     | what it does                                                                   |
|-------------|--------------------------------------------------------------------------------|
| `make`      | main job: characterises the drivers and the reference cells, runs `signoff`    |
| `make test` | builds and passes the unit tests (GoogleTest through ctest)                    |

CI runs `.ci/run`, which calls `make test`, characterises its fixed sample of the drivers
(`make lib-sample`), maps a small three-state bus driver
onto the written cells with Yosys (`make map`), characterises ebufn_2 at the reference corner
beside the kit's disable tables (`make shape`), builds the coupled bus at 1500 um with the frozen
switch factor (`make bus`), runs `signoff run` on every configuration, prints
`signoff/pending` and the time of each stage.

CI's sample at tt_1v50_085C is one driver for each code path of `char`: inv_2 and buf_8 (single
input), mux2i_1 (arcs with several side states and a select pin with both senses) and ebufn_2
(three-state output). These four are characterised afresh and held to their committed files by
the `rebuilt` check of `signoff`. The Liberty files of nand3_1 and a21oi_2 are not regenerated in
CI: `make lib-sample` copies the committed samples/lib/tt_1v50_085C/sky130_fd_sc_hd__nand3_1.lib
and sky130_fd_sc_hd__a21oi_2.lib into build/lib, and `signoff` judges them there, re-simulating
their arcs. `make lib-drivers` (part of `make`) characterises all six with the same sources, and
the committed samples of all six come from it.

`make -j5 study` runs the switch-factor study outside CI: `bus --study` at the five study lengths
(500, 1000, 1500, 2200 and 3000 um) into build/study, and `bay-miller study`, which applies the
study's rule over all of them and writes build/study/study.txt. It is run when the method changes,
and the method document names the run behind its tables.

## 2. Commands

The three commands of the tool are listed below. `check` is not built in this release; it prints
so and exits with status 3.

| command | example                                                                                   | status    |
|---------|-------------------------------------------------------------------------------------------|-----------|
| `char`  | `bay-miller char --cells tests/cases/drivers.txt --corner tt_1v50_085C --out build/lib`   | built for the six drivers; ebufn_2's disable arcs are left out, because no disable candidate passes its comparison with the release through one pull (signoff/pending) |
| `bus`   | `bay-miller bus --layer met2 --bits 5 --length 1500um --pitch min --driver sky130_fd_sc_hd__buf_8 --load sky130_fd_sc_hd__nand3_1 --corner tt_1v50_085C` | inputs checked before layout, layout to coupled runs in every pattern, coupled SPEF, playback of the frozen switch factor, exit status 2 with a FAILED line for each failed case or check; `--study` adds every candidate and a uniform-S sweep; solver and decoupled SPEF not built |
| `study` | `bay-miller study --runs build/study/met2_5b_500um_min_tt_1v50_085C_buf_8_nand3_1 ... --out build/study/study.txt` | the study's rule over the `bus --study` runs of every study length |
| `check` | `bay-miller check --paths tests/cases/bus5.sdc`                                            | not built |

`make map` maps tests/cases/mapping/bus_driver.v with Yosys `abc -liberty` onto the written
Liberty files of tt_1v50_085C, checks that the netlist holds only their cells, proves it equal to
the source with `sat`, and times it with OpenSTA, failing on any Yosys error or OpenSTA warning.
ABC cannot map onto these six cells alone, which hold no two-input gate, so it is given a merged
copy of them with a two-input view of nand3_1 that is mapped back to nand3_1 with B and C tied.

`char` prints the kit's shipped corners, says whether the requested corner is among them, and names
the nearest shipped corner, whose Liberty header supplies units, thresholds, derate, driver
waveform and base grids. A cell it cannot build yet is named with the reason and left out, never
half-written. The binary is build/cmake/bay-miller; `--jobs N` sets the ngspice workers (2, at
most 256). `BAY_MILLER_CACHE` moves the point cache from build/cache. `bay-miller --version`
prints the tool's version and the ngspice that it finds on PATH, and fails when there is none.

A corner has one name, set before any folder, library or cache entry is named. Its tokens may
come in either order and with any number of digits (`tt_085C_1v50` and `tt_1v5_085C` are both read
as `tt_1v50_085C`), the supply to 1 mV. A corner within 1 mV and 0.5 C of one that the kit
ships is that corner: it runs at the shipped supply and temperature under the kit's spelling
(`tt_1v80_100C` and `tt_1v801_100C` are read as `tt_100C_1v80`), so the library name and folder
match the kit's file.

Every input is checked before the first simulation: the corner (its supply within the kit's shipped supplies, 1.28 to 1.95 V, and its temperature within -40 to 150 C), the cell list (text only, each
cell once, one a line), the output folder (made and written to), the counts, and whether any cell
of the list can be built. A run stopped by SIGINT, SIGTERM or SIGHUP kills every ngspice, Magic and
OpenSTA process that it started, removes its unfinished files, and exits with 128 plus the
signal's number. A signal that the run was started ignoring (under `nohup`, SIGHUP) stays ignored. Libraries, reports and cache entries are written under a temporary name and
moved into place, so a stopped run leaves each file whole or absent. The exit status is given
below.

| status | meaning                                                                  |
|--------|--------------------------------------------------------------------------|
| 0      | every cell written (`char`), or every case and check passed (`bus`)     |
| 1      | bad input or a failed step, with the message on standard error; nothing is simulated after it. A refused option names itself (`--jobs: takes a whole number of workers from 1 to 256, not '0'`) |
| 2      | the run ended, but a cell was left out or a case or check failed (FAILED lines), or no library was written |
| 3      | `check`, not built in this release                                       |
| 128 + n| stopped by signal n (130 for SIGINT, 143 for SIGTERM)                    |

## 3. Tools and packages

The machine image provides ngspice 45, Magic, OpenSTA (`sta`), Yosys and the sky130A kit in
`$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine. It
is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means
that every failure stands in `signoff/pending`, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
The drivers configuration ends `SIGNOFF OPEN`. Its arcs check puts each table's index on
ebufn_2's Z as the external load, while the index is the whole net with Z's own capacitance
(datasheet, section 7), so ebufn_2's delay and slew items stand in `signoff/pending` as `tool:`
rows. The project's stage benches, the spec rows ebufn_2_stage_delay, ebufn_2_tables and
ebufn_2_path_delay of signoff/drivers.toml, stand in for them.

The packages that the requirements name are all served by Debian, under the names below.

| requirement  | Debian package      |
|--------------|---------------------|
| CLI11        | libcli11-dev        |
| nlohmann-json| nlohmann-json3-dev  |
| fmt          | libfmt-dev          |
| xxHash       | libxxhash-dev       |
| GoogleTest   | libgtest-dev        |
| CMake, g++   | cmake, g++          |

The build also uses Ninja (ninja-build), and the checks of the test entries' time-outs read
ctest's listing with jq. `make` installs both with the others.

## 4. CI

`.ci/run` must end within 60 minutes on two cores. The stage times below were measured by
`.ci/run` on a clean clone of commit 89f4c14, on two cores (`taskset -c 0,1`) with an empty cache
and an empty HOME. The run passed in 723 s. The plan's budget of each stage is beside it.

| stage             | seconds | budget            | contents                                                        |
|-------------------|---------|-------------------|-----------------------------------------------------------------|
| tests             | 201     | 300               | package check, Ninja build, 396 ctest entries two at a time (111 s) |
| char-tt_1v50_085C | 238     | 480               | the sample of four drivers and two committed files              |
| map               | 1       |                   | Yosys mapping, proof and OpenSTA timing of the bus driver       |
| char-tt_100C_1v80 | 72      | 360 with shape    | inv_2 and buf_8                                                 |
| shape             | 105     |                   | ebufn_2 at tt_100C_1v80 and its disable tables beside the kit's |
| bus               | 57      | 960 for 3 lengths | 1500 um with the frozen switch factor                           |
| signoff-reference | 4       |                   | SIGNOFF PASS                                                    |
| signoff-drivers   | 44      |                   | SIGNOFF OPEN, ebufn_2's arc items under 'tool:' rows; the three stage-bench rows met; the planted mapping fault caught |
| signoff-bus       | 1       |                   | SIGNOFF OPEN, every bus row pending                             |

The same stages took 718 s at commit 2cec161 and 950 s at commit 3de4a96. In the run of 3de4a96
ngspice's own transient time of each cell was 20% to 45% longer than at 2cec161 (buf_8 138.0 s
against 95.0 s), while an alternating run of commits fe8b1de and 3de4a96 on inv_2 and buf_8 on
the same two cores took 79.7 and 70.5 s against 80.8 and 65.9 s, so the machine itself ran slower.

Every stage is within its budget. Three changes brought them there, each with no measured value
changed: decks carry only the continuous models of the kit's tt section where that defines every
device of their cells (a model load of about 1 s in place of 7 to 9 s), every cell point and bus
run ends once its nodes have settled with its stop time kept as the limit, and the unit tests are
built with Ninja, precompiled headers and unity batches at -O0. The datasheet, section 9, gives
the profile behind them. The study (`make study`) does not run in CI. The switch-factor solver,
the decoupled SPEF, `check`, the held-out lengths and the planted faults of the bus are not
built; the closing note of each issue gives the CI stage times of its last run.

## 5. Documents

The datasheet is doc/datasheet.rst, and doc/design_review.rst holds the design review table.
Everything not yet built or not yet met stands in signoff/pending.
