# xtalk

`xtalk` extracts wire capacitance on sky130 with the quasi-3D method of Jin and Eo ("Quasi-3D Capacitance Extraction Methodology for the Multi-layer Interconnects") and writes each net as SPEF. Later releases add SDF and Verilog specify views with a plotted datasheet, and prove against transistor-level ngspice that the crosstalk delay and glitch they predict are right. The users are timing engineers who sign off clock and flop-output routes and want every coupled-net number traced to one of our own field solves or ngspice runs.

## Commands

| Command | What it does |
|---|---|
| `make sheets` | builds `xtalk`, sweeps the crosstalk nets of `tests/cases/ci.list` in ngspice, then writes the SPEF and the Verilog netlist of every case of the list into `build/sheets/`, and the SDF beside them for each crosstalk case |
| `make fastcap` | installs FastCap2 (`fastcap2==2.1` from PyPI) into `build/venv-fastcap` with `/usr/bin/python3`, and does nothing when it is there |
| `make test` | builds, installs FastCap2, runs the unit tests under `ctest`, runs `signoff run signoff/xtalk.toml` (whose `crosstalk` bench sweeps the crosstalk nets of `tests/cases/ci.list`, then runs delay-fit and the Magic reference), prints `signoff/pending` and fails if an accuracy row stands on it |
| `make full` | compares every generated case with Magic into `reports/capacitance-full.md`, the random parallel draw of `tests/fixtures/random-parallel-7741/` into `reports/random-parallel-7741/capacitance.md`, every predicted crossing cell with our 3D solves into `reports/filling-factor-full.md`, and sweeps the six dfrtp_4-driven parallel nets of `tests/cases/crosstalk.list` into `reports/crosstalk.md` |
| `make crossing-table` | measures delta_w of the five crossing geometries afresh into `tech/sky130/crossing-extension.csv` (about 13 core-minutes) |

`xtalk stack` prints the layer table, how each permittivity was derived and equation 3 beside our own fringe solves, `xtalk generate` rewrites the generated cases in `tests/cases/`, `xtalk capacitance` is the capacitance bench, and `xtalk spef-check` reads back the SPEFs that `sheets` wrote and lists every coupling cap that is not in both nets with the same value and every `*D_NET` total that is not the sum of its caps. The bench draws its histograms with `/usr/bin/python3`, or the interpreter in `XTALK_PYTHON`, which must have matplotlib.

FastCap2 has no wheel for Debian's Python 3.13, so `scripts/install_fastcap.sh` builds its source package, which needs g++, python3-dev and python3-venv.

The build needs libngspice (with its `sharedspice.h`, from the machine), make, cmake, g++, Eigen, GoogleTest, toml++, nlohmann-json, CLI11, OpenSSL (libssl-dev), ccache and python3-matplotlib from Debian (`.ci/run` installs them), and the machine's Magic, OpenSTA (`sta`), ngspice and the sky130A kit under `$PDK_ROOT`.

The stack calibration takes about half a minute and is cached under `build/cache/` (`--cache` moves it). An entry is keyed by the SHA-256 of the kit files, the calibration settings and a digest of the solver and stack sources, so a changed kit or solver calibrates afresh.

`xtalk` runs from any folder. It reads its crossing table, scripts and deck template from the tree that holds its binary, or else from the source root that CMake builds in, and `--data DIR` points it at another copy of the tree. A copy of the project with its build folder, as `signoff` makes for each fault, therefore reads its own files. A path option left at its default lies in that tree too, so `xtalk sheets` alone reads the tree's `tests/cases/ci.list` and writes its `build/sheets/`, while a path given on the command line is taken from the current folder as usual. The calibration cache and the ngspice run cache (`build/cache/ngspice`) follow the same rule, and `--cache DIR` moves both. A list's case files are read from the list's own folder.

Long steps report on stderr what they are doing, with counts: each level and sweep of the calibration, each case of a list and each 3D solve. Only results go to stdout. Every case of a list is read and its netlist made before any file is written, so a bad cell or pin stops the run with nothing written. Each SPEF and Verilog file is written to a temporary file beside it and renamed into place once both are whole, and a list that fails ends with the case it stopped at and what it had written by then.

## Sign-off

The project needs the `signoff` command, which judges what we build against the specification in `signoff/xtalk.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on `signoff/pending`, which lists each part not built yet and each case or model that misses, with its measured error. No release is cut while that list holds a row, and an accuracy row never stands on it.

## How capacitance is extracted

Each straight run of wire is solved in cross-section by our own finite-volume Laplace solver, with the substrate at the bottom, an open top and the kit's metal stack. Every line of the same layer within 20 um is in the solve. A line whose coupling is under 1% of the wire's own charge is taken as ground (the virtual ground of equation 1), and the pair is ground from both sides, so no total moves. On the parallel and shielded families no line falls under that ratio. The quasi-3D blend of equation 6 of the paper weighs four solves with solid planes on the layers around the wire by their filling factors. A layer that is empty over the run is never a plane. The solver checks every matrix for symmetry, diagonal dominance and agreement of charge with field energy, and refines the grid at most twice before it gives up with the measured figures.

The kit's files state no dielectric constant, so we derive them from the capacitances that Magic's own extractor uses.

- The vertical permittivity of each gap is Magic's plate capacitance (`defaultareacap` or `defaultoverlap`) times the gap height over eps0. For met1 over the substrate that is 25.78 aF/um2 x 1.3761 um / 8.854 aF/um = 4.01.
- Each of li1 to met3 then gets fitted permittivities. Every line carries a sidewall shell half the minimum spacing wide on either side, from the bottom of its level to the bottom of the level above, so two lines at minimum spacing fill the gap between them with their shells. The shells are set so that two minimum-width lines at minimum spacing reproduce Magic's `defaultsidewall` coupling (met2: 50 / (0.14 + 0.3) = 113.6 aF/um). The rest of the level's band is set so that an isolated minimum-width line reproduces Magic's `defaultareacap` x width + 2 x `defaultperimeter` (met2: 78.0 aF/um). li1 keeps one value, set on its sidewall figure, because its band would need about 17 to carry its perimeter figure. met4 and met5 carry no case wire and keep the permittivity of the gap below them.

A single permittivity per level, set on the sidewall figure alone, left the parallel family 16% below Magic at the median, because the low value that brings the minimum-spacing coupling down also takes a fifth off every line's fringe. The two figures per level are the only calibration points, and every case is a prediction. Any derived or fitted value outside 2.5 to 8 stops the run. The fitted values, and how far each solve sat from Magic before the fit, are in `reports/stack.md`.

Three families of cases are generated, and the crossing family is taken up under Crossings below. The parallel family has one or two aggressors beside a victim on met1 to met3 at 1, 2 and 4 times minimum spacing, 100 and 400 um long. It also carries wires of two and three times minimum width at 1 and 2 times minimum spacing, with the same lengths and aggressors (`par_met1_w2_s1_l100_a1` and so on). These are generated after every other family, so every earlier case keeps its cells and its file. The shielded family puts the victim between two VGND shields at minimum spacing, with an aggressor outside each shield.

Wider wires read above Magic. Magic grows a line with width by its plate capacitance alone, because its fringe per edge and its sidewall coupling do not depend on width, while in a field solve both grow with the width. This is Magic's model and not a fit to change, so the stack stays as it is, and the capacitance report gives the medians by width beside those by family. A random draw of 24 parallel cases from a design review (seed 7741, widths of one to three times minimum, spacings of one to five times minimum, 30 to 300 um) is kept as it came in `tests/fixtures/random-parallel-7741/`, and `make full` compares it with Magic into `reports/random-parallel-7741/capacitance.md`. At 8d0dd27 its median is 10.84% over 59 nets, 4.13% at minimum width and 14.57% at three times minimum.

From the run that wrote `reports/capacitance.md` at 8d0dd27, the median error of the total is 8.44% over 310 nets (9.52% on the parallel family, 3.53% on the shielded one and 7.01% on the crossing family, which is taken up below). By width it is 6.38% at minimum width, 9.66% at twice and 14.43% at three times minimum. At minimum width the parallel family stays at 3.67%, and its misses are on met3 at four times minimum spacing, where both parts of our total sit above Magic's (worst net +18.6%, the middle line of three). Of the 120 wider nets, 86 are past 10%, all above Magic, the worst +21.2% (V of `par_met3_w3_s2_l400_a2`). Each case with a net past 10% stands on `signoff/pending`, and so do the draw's 16 such cases (36 of its 59 nets). Magic puts no coupling across a grounded shield, while our solve finds up to 10% of a shielded net's total over the top of the shields. The bench counts those nets apart, and their totals still agree.

Equation 3 of the paper, which shields a line's fringe by its neighbour, comes out 44 to 73% below our own 2D solves on met1 to met3 (`reports/stack.md`). It is printed for the record and is not used, because the neighbours are in the solve itself.

## Crossings and the filling factor

A line of another layer that crosses a wire takes part of the wire's field, so the blend of equation 6 weighs a solve with that layer as a solid plane by its filling factor eta. Equation 5 of the paper widens each crossing by delta_w, and its printed delta_w undercounts crossings about threefold. We measure delta_w instead, with our own 3D finite-volume solver, on quarter cells with mirror walls: a periodic row of crossings at pitches of 1, 1.5, 2.5, 5 and 10 um, and one isolated crossing, for met2 under met3, met2 over met1, met1 under met2, met3 over met2 and met3 over met1. delta_w is (C_x / c_plane - w) / 2, where C_x is the 3D coupling to one crossing and c_plane the 2D coupling per unit length to a solid plane of that layer. For met2 under met3 at a 2.5 um pitch it is 0.80 um, which makes eta 0.76.

The isolated cell is really a row of crossings at twice the distance to its mirror walls, so that reach is doubled from 10 um until the mutual moves by less than 1%. Every geometry settles at 40 um (0.4 to 0.8% from 20 um, where 10 to 20 um still moved it 1.7 to 3.1%), and `xtalk filling-factor` repeats the study in its report.

The table is committed with the SHA-256 of the kit files it was made from and of its own data rows, so a table made from another kit, or with its rows edited, is refused. Between pitches delta_w is linear in 1/s, where s is the gap between crossings. Each side of a crossing gets delta_w at its own gap, and the widened line is clipped to the run. The near roles of the blend go to the nearest layers that have lines over the run, so an empty met2 passes its role from a met3 wire down to met1.

Twenty cells the table never saw (pitches of 2, 3.5 and 7 um, and a crossing flush with the end of a 10 um run) are solved in 3D and predicted by the blend. The coupling to the crossings agrees within 5% on the periodic cells, but the totals come out 5 to 10% high, because the blend puts too much of the wire's charge on the substrate. The median error of the total is 7.7% (`reports/filling-factor-full.md`, made by `make full`), and CI holds the eight cells of met2 under met3 and met2 over met1 to 10% at the median. It also solves the 2.5 um point of met2 under met3 afresh, which must match the table within 1%. In the extraction, each run of a wire finds the lines of other layers that cross it, computes eta per layer, gives the near and far roles, and blends the four plane solves. The charge on a plane is coupling to that layer's nets, shared by their clipped widths, and SPEF puts each crossing at the nodes nearest it on both nets.

Each net's blend sees its coupling to another net in its own way. A line just past a wire's end is counted from the wire's side and not from its own, and a crossing flush with a wire's end is seen more strongly from the crossing line than from the wire. So each node pair is written once, the same in both nets, as the mean of the two sides (a side that saw none counts 0), and each net's ground caps take the difference in proportion to their values, so that no total moves. A net whose ground would turn negative stops the case with the figures. Over the CI sample the largest ground move is -0.204 fF (-9.2%) on V of crs_met3_over_met2_n8_l40 and the largest share +10.7% on A1 of the same case. `xtalk spef-check` compares the two sides of every coupling cap to 1e-9 of its value (the writer prints 12 significant digits, so two equal values read back equal), and a test runs `sheets` and `spef-check` on every case of `tests/cases/ci.list`. The crossing family has 16 cases: met1, met2 and met3 victims under and over 3 to 12 lines, three-layer cases with VGND lines on both sides, the unequal-density case (eta 0.10 below, 0.50 above) and a met3 run over dense met1 beside the same run alone.

`xtalk second-solver` checks our 3D solver against FastCap2 on two finite lines crossing in vacuum over the substrate (met2 over met1 and met3 over met2, 10 um long at minimum width), with the substrate taken by images on the FastCap2 side. Mutual and both totals must agree within 2% (bench `second_solver`, `reports/second-solver.md`), and a missing FastCap2 fails the bench.

`xtalk capacitance` also checks our 2D solver against FastCap2 on wider wires, and a missing FastCap2 fails it before Magic runs. An isolated met1 line in vacuum over the substrate is solved at 0.14, 0.28, 0.42 and 0.70 um (one, two, three and five times minimum width). FastCap2's figure per um is the difference of a 40 um and a 20 um line over 20 um, and a 10 um line shows what the ends leave: the 10 and 20 um pair reads at most 0.27% higher, and the figure used keeps less than that. In the run that wrote `reports/capacitance.md` the two agree within 0.42% at every width (row `width_second_solver`, limit 2%), and from 0.14 to 0.42 um FastCap2 gains 3.25 aF/um and ours 3.23 aF/um, where the plate figure that Magic adds is 1.80 aF/um. The check takes about 110 s of wall time at two FastCap2 runs at once.

Against Magic the crossing family sits high (median 7.0%, worst +23.5%, `reports/capacitance.md`). Magic couples one crossing about 8 times less than our 3D solve does, and FastCap2 agrees with our 3D solver on a crossing, so Magic cannot judge how a multi-layer route splits its charge. The victim of the unequal-density case is therefore held to our 3D solve of its whole window instead (row `capacitance_unequal_density`, bench `xtalk unequal-density`, `reports/unequal-density.md`): ours is 7.3% above the window and 22.7% above Magic, and the victim stays on `signoff/pending` as a miss against Magic. The window takes 908,000 unknowns at a grading of 0.3 from a 0.01 um corner, 35 s on one thread and 328 MB. The planted fault `eta_swapped`, which replaces every eta by 1 - eta in the blend, puts the victim 47.1% above the window in the signoff run at 737023f, so the row fails under it.

## Cells

The drivers and receivers are six sequential cells of sky130_fd_sc_hd: dfrtp_4, dlxtp_1, sdfxbp_1, edfxtp_1, dlclkp_1 and sdlclkp_4. The kit ships them as plain transistor netlists, with no junction geometry and no wiring capacitance, while its Liberty tables were characterised on extracted layouts. On the plain netlists our launch arcs ran faster than the tables at 94 of 96 points. Every deck therefore uses the cells extracted from the kit's own layout with capacitance alone, which is also the netlist that `signoff` simulates, because `signoff/xtalk.toml` gives the six cells `parasitics = "c"`.

`xtalk` extracts them itself from `libs.ref/sky130_fd_sc_hd/mag/` with Magic and the settings `signoff` uses (`scripts/magic_cell_extract.tcl`: flat, `extract no resistance`, `ext2spice cthresh 0`). It drops `#` from node names and the zero-valued caps, and sorts the caps, because Magic writes them in another order on each run. The netlist is cached as `build/cache/cells/KEY/cells.spice`, where the key is the SHA-256 of the six layouts, Magic's technology file, the script and Magic's version. The sweep, delay-fit, ngspice-cost, kit-tables, `make sheets` and the deck tests all read it. Inside `signoff`, the sweep and kit-tables are given `--against-signoff`, which reads `$SIGNOFF_NETLIST`, fails when it is not set, and stops the bench before any run when our netlist differs from signoff's in a port, a device, a device parameter, or a cap by more than 1e-6 of its value, naming the cell and the element. With Magic 8.3.629 the two agree on every cell. dfrtp_4, for example, has 34 devices and 98 caps (16.557 fF) in both.

The extracted cells cost little more in ngspice. On the CI net of dfrtp_4, `xtalk ngspice-cost --workers 2` with the code of commit 1ecd19b, run side by side on one machine with the same command at commit 8a826f9 on the plain cells, put a run at the 5 ps step at 0.730 s against 0.605 s (+21%) and a deck load at 6.24 s against 6.55 s, nearly all of which is the kit's models. The delays themselves grow: the quiet rising stage of that net is 546.5 ps against 390.2 ps.

## Crosstalk delay in ngspice

`xtalk sweep` measures the crosstalk delay of each net named on a `crosstalk CASE VICTIM AGGRESSOR` line of a case list. CI sweeps one net per driver cell, six in all, and writes their tables to `build/sweeps/`. The dfrtp_4 net is V of par_met1_s2_l400_a1 (400 um of met1, one aggressor at twice the minimum spacing), kept from the first release. For each other cell the net is the first 100 um met1 case of minimum width in `all.list` where that cell drives a net, with its neighbour as the aggressor.

| driver | launch arc in the kit's Liberty | CI net | aggressor |
|---|---|---|---|
| dfrtp_4 | CLK rising_edge to Q | V of par_met1_s2_l400_a1 | A1 |
| sdfxbp_1 | CLK rising_edge to Q (SCE low) | A1 of par_met1_s1_l100_a1 | V |
| edfxtp_1 | CLK rising_edge to Q (DE high) | A1 of par_met1_s1_l100_a2 | V |
| dlxtp_1 | GATE rising_edge to Q | V of par_met1_s1_l100_a2 | A1 |
| dlclkp_1 | CLK to GCLK, positive_unate | V of par_met1_s2_l100_a1 | A1 |
| sdlclkp_4 | CLK to GCLK, positive_unate (SCE low) | A2 of par_met1_s1_l100_a2 | V |

`tests/cases/crosstalk.list` names every signal net of the minimum-width parallel family as a victim, 90 in all, for `make full`. The deck (`decks/driver.sp`) holds the extracted netlists of the driver and every receiver, both nets' RC and coupling from our SPEF, and a PWL source at the aggressor's near end, so the aggressor's 20-80% time is exactly the swept slew. The flops are launched by the third rising clock edge, after the victim has pulsed once so that every receiver starts from a captured state. The latch is launched by GATE with D changed while GATE is low, and a clock gate's GCLK follows CLK with GATE open, its falling edge launched by a falling CLK. In the held decks the latch keeps GATE low and a clock gate keeps GATE low (GCLK held low) or CLK high (GCLK held high). Each victim edge and aggressor direction loads a deck of its own, so a change aimed at the opposite-direction points reaches nothing else.

Every figure stands on the kit's `libs.tech/combined/sky130.lib.spice` at tt. The older `libs.tech/ngspice` library gives the quiet rising stage delay of dlxtp_1 on the small net of `decks/quiet_batch_dlxtp_1.sp` as 326.4 ps against 352.3 ps (7.3% shorter), from `ngspice -b` of that deck with each library and the extracted cells of commit 1ecd19b.

ngspice runs through libngspice, one instance per worker process and one thread per run, each worker in its own folder under `build/runs/`. A worker loads its deck once (6 to 11 s, almost all of it the kit's models) and reaches every point by `alter` on the aggressor and data sources (0.2 to 0.9 s a run). A run that prints an error, "Timestep too small" or an aborted analysis, or whose plot stops short of its stop time, fails the worker and the sweep, and is never measured or cached. Measured points are cached under `build/cache/ngspice`, keyed by the SHA-256 of the deck, every file it includes, the point's alters and the ngspice version.

The maximum step is 5 ps, the largest at which every delay of the CI net stays within 0.2 ps of a run at 0.5 ps (`reports/ngspice-cost.md`, made by `xtalk ngspice-cost`). The same report times a sweep of five alignments by `alter` in one loaded deck at 3.3 times faster than a fresh load per point.

Stage delay runs from the launch clock at 50% to the receiver pin at 50%: the first crossing with an aggressor switching the same way (min), the last with one switching the opposite way (max), and the last with the aggressor quiet (typ). Alignments cover the aggressor edges that overlap the victim's own 20-80% transition at the driver, with one aggressor slew either side, on seven points. Between neighbours whose delays differ by more than 25 ps, five bisection steps find each break, where the victim is pulled back across 50% and the last crossing jumps, and the table is never interpolated across a break. Bisection follows the half with the larger change, so the search looks again at the pairs it leaves behind (three passes at most). A halving whose larger half keeps less than three quarters of the pair's change has found a slope, not a jump, and ends the search of that pair; every other pair still apart by more than 25 ps is a break. Where a parabola through a pair and its next sample departs from the straight line at the pair's midpoint by more than a quarter of the `delay_fit` bound (1.25%, or 0.5 ps), the midpoint is run, for four passes at most. At the fastest swept slew (60 ps), at which the SDF is written, the worst sample of each curve is then refined between its neighbours by four halvings of the bracket, never across a break. Last, at every swept slew, each pair that no break divides and whose delays differ by more than the `delay_fit` bound itself (5% of the lesser delay, or 2 ps) is halved, for four passes at most. A parabola does not see a kink, such as the alignment past which the aggressor no longer moves the victim, while a straight line between two samples errs by at most their change wherever the curve stays between them. On the falling opposite-direction curve of A1 of par_met1_s1_l100_a1 such a kink between +41.95 and +83.32 ps had put the table 24.57 ps above the run a third of the way in, 1.2 times the bound, in a run of the crosstalk bench on the extracted cells with the code of commit 7caee1a. Delay is modelled at the swept slews only and never read between them, because the breaks move with slew. The report says for every worst point whether it lies inside the alignment window or on its first or last alignment. A held victim (the launch edge captures its own value) is hit by an aggressor swinging towards the other rail at 60, 100, 150, 200, 300, 600 and 1000 ps, and the glitch is read between those slews linearly in log glitch against log slew. A net whose glitch reaches half the supply at the receiver is a noise failure and gets no delay table.

The six CI nets take 1,062 runs and 24 deck loads in all, about 177 runs a net, of which the steep pairs add 165 (the signoff runs at commits 1ecd19b and cc438c4, each from an empty run cache, against 897 in the run at commit 7caee1a). None is a noise failure: the largest glitch is 695.1 mV, held high on A1 of par_met1_s1_l100_a1 (sdfxbp_1) at a 60 ps aggressor.

## SDF and the delay fit

The sweep writes, for each crosstalk case, the SPEF and Verilog of its own extraction and an SDF (OVI 3.0, the Liberty's 1 ns unit) into `build/sweeps/views/CASE/`. Each net carries the IOPATH triples of its driver's launch arc, as the kit's Liberty types it (`(posedge CLK) Q`, `(posedge GATE) Q` for dlxtp_1, `CLK GCLK` for the clock gates), and the INTERCONNECT triples from the driver pin to the receiver pin, per victim edge. (min:typ:max) is (same direction, quiet, opposite direction), each taken at the alignment that is worst for the whole stage at a 60 ps aggressor. The launch pin is driven by a linear ramp whose 20-80% time is the clock slew (100 ps), which is the driver waveform that the kit's Liberty names (`driver_waveform_rise` and `driver_waveform_fall` are "ramp"), so the triples hold for that edge. A clock buffer's edge of the same 20-80% time has a longer tail near the rail, and with it the clock gates' falling GCLK stage delays lie outside the specification's 5% of the SDF (measured on the kit's plain netlists, before the decks took the extracted cells). The driver delay runs from the clock at 50% to the driver pin's first (min) or last (typ, max) crossing of 50% in the same run as the stage delay, and the interconnect member is the stage delay less the driver delay, so IOPATH plus INTERCONNECT is that run's stage delay. A net member can be negative, and is written as it is. Comment lines under the header state the aggressor slew, the clock slew and its waveform, the corner, the model library and the run. On the rising victim of dfrtp_4 the opposite aggressor pulls the receiver back across 50% but not the driver pin, so IOPATH max equals typ and the whole push-out (156.4 ps) sits on the net. On that of sdfxbp_1 it pulls the driver pin back too, and the push-out (220.7 ps) sits on IOPATH (`reports/delay-fit.md`, from the signoff run of the clean-clone CI at commit cc438c4).

A net whose held-victim glitch reaches half the supply, or that stands on `signoff/pending` under `miss:noise:CASE/NET` or `miss:views:CASE/NET`, is left out of the SDF. A noise failure without its row, or a `miss:noise` row for a net that passes, stops the sweep.

`xtalk delay-fit` (row `delay_fit` of bench `crosstalk`, which runs the sweep, delay-fit and the reference in turn) holds the sweep's tables and SDF to direct runs on the sweep's own decks, in sessions and a run cache of its own. In each table (both edges, both directions, 60 and 300 ps) the two sample intervals with the largest change in delay that no break divides are run a third of the way in, where no sample lies, and the table is read there in alignment alone. The SDF is read back, its slew from its header, and each edge's min is held to the least stage delay of the same-direction runs at that slew (the table's worst alignment run afresh, a third of the way to each neighbouring sample, and the unseen points), max to the greatest of the opposite-direction runs, typ to the quiet run, and each IOPATH member to the driver delay of the same run. Every figure must lie within 5% of the run or 2 ps, whichever is larger, and the row's figure is the worst ratio of error to that bound. OpenSTA then reads each SDF with the kit's Liberty, the case's Verilog and its SPEF (`sta/read_sdf.tcl`), and rows `sdf_opensta` and `sdf_annotated` need no Warning or Error line, the min and max it holds equal to the SDF's within 1 fs, and every launch arc and net arc of the written nets annotated.

## The Magic reference

`xtalk reference` (rows `delay_magic` and `glitch_magic` of bench `crosstalk`) holds the SDF and the glitch tables to ngspice on Magic's extraction of each crosstalk case with the same extracted cells, which `signoff` gives it as a model header (`$SIGNOFF_HEADER`) and the six cells' netlist (`$SIGNOFF_NETLIST`). Its code under `src/reference/` shares nothing with the prediction beyond the ngspice session and the measurement functions, and reads back only what the sweep wrote.

Each signal wire is cut into pieces of 4.99 um with 0.01 um gaps, labelled NET_k, and Magic (8.3.629 here) extracts the pieced layout with `ext2spice` and coupling. Every capacitance comes from that netlist, caps between pieces of one net are dropped, and the pieces are chained through half of each piece's resistance, which is the sheet resistance in Magic's technology file times the piece's squares (4.455 ohm for a met1 piece at 0.14 um), because `ext2sim` rounds it to whole ohms. `extresist` is not used, since it moves coupling to the substrate. Magic's tracker reports that from 8.3.679 on its sidewall coupling is half the technology file's coefficient, and the bench refuses such a release. Pieces move a 400 um net's total by -0.2% against the whole wire.

The reference deck (`decks/reference.sp`) has its own stimulus for each cell, launched along the same Liberty arc with the clock slew the SDF states. Its own search runs 11 alignments over the prediction's window and halves the bracket round the worst of them five times, per edge and direction, at the aggressor slew the SDF states, and the held victim is hit at 60, 80, 100, 150, 200, 300, 450, 600 and 1000 ps. Each SDF stage triple must lie within 5% or 2 ps of the reference, and each glitch within 25 mV. The prediction is also run on Magic's capacitance (our RC, with each net's ground and each pair's coupling scaled to Magic's pieced totals) at the reference's worst alignments, so the report splits every error into extraction and model. In a run of the sweep and the bench on all six CI nets with the code of commit 1ecd19b, with the two misses taken out of its pending list, the model part was within 0.22% on every figure, and the two nets that miss, A1 and V of the three-line case par_met1_s1_l100_a2, miss on extraction: as the middle line V couples 20.6 fF against Magic's 22.5 fF with 2.6 times Magic's ground, and Magic couples the two outer lines not at all. Both stand on `signoff/pending` and are left out of the SDF.

A held victim's aggressor ramp never begins before the launch clock edge does. A slow ramp centred on the quiet driver edge once began while dlclkp_1's held-high GCLK still followed the clock edge before the launch, and put its glitch at 1000 ps 27.7 mV above the reference; such a run is now made longer by a `tran` command of its own.

## Drivers against the kit's tables

`xtalk kit-tables` (bench `kit_tables`) holds the launch arc of each driver cell to the kit's own tt Liberty. Each extracted cell, as our netlist reader gives it, runs in ngspice with its output on a lumped capacitor and its launch pin on a ramp whose 20-80% time is the table's input transition (the header's `slew_derate_from_library` is 1). Delay and output slew are measured at the Liberty thresholds and compared with `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` of the arc, read bilinearly at the same transition and load by our Liberty table reader, which refuses a point outside a table. Per cell and edge we run eight points: three index loads centred on the one nearest 20 fF at the two index transitions either side of the sweep's 100 ps clock slew, and 20 fF and 50 fF at the middle of those transitions, between index points in both axes. The clock's phases last 3 ns there, because the output of dlclkp_1 follows its clock and needs that long to settle at 59 fF, and a run whose output is more than 2% of the supply from its rail when the launch edge starts fails. The step is 5 ps, the same as the crosstalk decks.

The row `kit_tables` holds the median absolute delay error to 10%, the specification's figure for extracted netlists. In the signoff runs at commits 1ecd19b and cc438c4 it is 4.79% over 96 points, and the slew median, printed beside it and not judged, is 5.62% (`reports/kit-tables.md`). The worst point is edfxtp_1 rising at 53 ps and 64.7 fF, 14.1% slower than the table. On the kit's plain netlists the same bench gave 19.99%, faster than the tables at 94 of the 96 points (`reports/kit-tables.md` from the signoff run at commit 42cdc9f).

| cell | rise, plain (%) | rise, extracted (%) | fall, plain (%) | fall, extracted (%) | cell, extracted (%) |
|---|---|---|---|---|---|
| dfrtp_4 | 31.3 | 2.3 | 28.1 | 7.2 | 4.5 |
| dlxtp_1 | 15.5 | 7.0 | 28.7 | 4.7 | 5.4 |
| sdfxbp_1 | 19.4 | 4.0 | 31.7 | 4.5 | 4.2 |
| edfxtp_1 | 25.3 | 10.1 | 22.7 | 4.6 | 6.6 |
| dlclkp_1 | 6.5 | 6.1 | 15.4 | 0.7 | 2.6 |
| sdlclkp_4 | 13.6 | 0.9 | 16.7 | 4.9 | 2.7 |

At the 20 fF point of each cell and edge, `libs.tech/combined/sky130.lib.spice` is 5.2% from the tables at the median and `libs.tech/ngspice/sky130.lib.spice` 3.2% (`reports/kit-tables-library.md`, from `xtalk kit-tables --library-report` at commit 1ecd19b). On the extracted cells the combined library is slower than the tables at 11 of the 12 points and the ngspice library faster at 11. Every deck stays on the combined library, because it is the one that `signoff` simulates.

The planted fault `driver_length_doubled` doubles L on the nfet_01v8 and pfet_01v8_hvt devices that our netlist reader gives, and leaves the special_nfet_01v8 alone, because that model has bins for L from 0.15 to 0.18 um only and ngspice stops on a doubled one. Under it the row reads 109.3% in the signoff runs at commits 1ecd19b and cc438c4, so `kit_tables` fails.

## Repository

| Path | Contents |
|---|---|
| `src/stack/` | Magic technology, LEF and Liberty header readers, layer table, lateral calibration and its cache |
| `src/layout/` | case files, the generator, Magic layout and Verilog writers |
| `src/field/` | finite-volume Laplace solvers, 2D and 3D, and their checks |
| `src/quasi3d/` | blend and its plane solves, filling factor, crossing table and cells, virtual ground, equation 3, runs, cross-section cache, pi-sections |
| `src/views/` | SPEF writer, SDF writer and reader, Magic netlist reader, OpenSTA checks |
| `src/bench/` | the capacitance, crossings, unequal-density, second-solver, delay-fit, reference and kit-tables benches, and the Liberty table reader |
| `src/reference/` | the Magic reference: pieced layout and RC, its deck, stimulus, search and workers |
| `tech/sky130/` | the generated crossing extension table |
| `src/spice/` | libngspice session, the cells' extraction and its comparison with signoff's netlist, the netlist reader, deck writer, run cache |
| `src/xtalk/` | measurements, delay tables with breaks, sweeps and their workers |
| `decks/` | SPICE deck templates |
| `sta/`, `scripts/` | OpenSTA and Magic scripts, the histogram script |
| `cmake/` | the source digest for the calibration cache |
| `tests/unit/`, `tests/cases/`, `tests/fixtures/` | GoogleTest, our generated layouts and case lists, files from elsewhere (Magic's netlists, and the review's random parallel draw with its list and README, copied as they are without the script that drew them) |
| `signoff/` | configuration, locked limits, `pending` |
| `doc/design_review.rst` | findings of the design reviews and what covers each |
| `reports/` | short committed reports, each naming the run that made it |
