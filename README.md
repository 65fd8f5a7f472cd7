# olobank-tiler

Analog layout primitives for the thick-oxide (3.3 V) devices of IHP SG13G2 and a compiler for a tunable bandpass filterbank built from them. The reference channel is the gyrator bandpass of "An Ultrasonic Filterbank with Spiking Neurons" (Section II.A). One typed description per cell feeds its layout (GDS), its ngspice netlist and its LVS netlist, so the views can never disagree on sizes.

## Quick start

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | builds every view of every cell into `build/` |
| `bash scripts/test.sh` | installs what the tests use where it is missing (make through apt, rustfmt and clippy through rustup and the crates through `cargo fetch`, both in `make toolchain`, and klayout, pytest, numpy, scipy and matplotlib through pip), then runs `make test` |

`bash .ci/run` runs `bash scripts/test.sh` and prints `signoff/pending`. On a machine that already has everything, `make test` alone runs the same tests.

`PDK_ROOT` must name the folder that holds the kit folder `ihp-sg13g2`. The rule and model tests of the crates, `olobank op`, the benches and pytest read the kit's DRC decks, ngspice models and `.spiceinit` under it, so `make test` fails without it, although `make` alone does not need it. `PYTHON_EXE` names a Python with the klayout module, and `signoff` passes it to the tools that it calls. Where it is unset, `signoff` sets it to its own Python. The project's scripts run under `python3` instead, which must import klayout as well.

An empty HOME, as in CI, is allowed. Where `RUSTUP_HOME` is unset and `$HOME/.rustup` holds no toolchain, the Makefile uses the toolchains in `/root/.rustup`, and where cargo is not on the PATH it adds `/root/.cargo/bin`, because this machine keeps Rust there. Cargo then downloads the crates into `$HOME/.cargo`.

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo) | the generator, with the crates gds21, lef21, rust_decimal, chrono, serde_json and toml from the Rust registry |
| rustfmt and clippy (rustup components) | `make format` and `make clippy` in `make test` |
| `signoff` | the project's sign-off: DRC, LVS and extraction with the kit's decks, Magic and KLayout, and the specification rows |
| IHP SG13G2 under `$PDK_ROOT` | rules, decks, device models |
| KLayout, Magic, ngspice | called by `signoff` |
| OpenROAD (`openroad`) | `make lef-read`, which reads every LEF after the kit's technology LEF |
| Python 3 with klayout and pytest from the Python registry | the guard-ring check and the tests |
| Python 3 with numpy and scipy from the Python registry | the bench measurements in `benches/` |
| Python 3 with matplotlib from the Python registry | the sweep plot of `make studies` |
| GNU make | the targets below |

Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN is the verdict when every failing item stands in `signoff/pending`. A specification row marked stretch in the locked limits is measured and printed and gates nothing.

At commit c2a6fa0, `make toolchain` followed by `python3 -m pip download --no-deps --dest DIR klayout pytest numpy scipy`, both run from an empty HOME, fetched all 103 registry crates in `Cargo.lock` and the four Python packages from their registries.

## Crates

Each crate uses only those above it in the table.

| Crate | Contents |
|---|---|
| `layout` | geometry, layers, the kit's rule values, assemblies of placed cells, GDS and LEF writers |
| `circuit` | devices, instances and netlists, the ngspice and LVS writers |
| `primitives` | guard rings, device rows, mirrors and the matched pair, `cap_array`, `tail_bank`, `ladder_segment` |
| `design` | the cell list, sizes, `ota`, `channel` and `bias`, the tiler of the arrays, the sizing equations and the cap_cmim model |
| `olobank` | the command: views, area comparison, `op` and `wc` |

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `hv_nmos` | sg13_hv_nmos 16/1 um in two fingers, p+ ring | d g s vss |
| `hv_pmos` | sg13_hv_pmos 4/2 um, n+ ring in NWell | d g s vdd |
| `mirror` | PMOS mirror of two 4/2 um units with dummies, n+ ring | x out vdd |
| `pair` | 16/1 um input pair and degeneration diodes, two fingers each, in ABBA with dummies, p+ ring | inp inn x out tail vss |
| `replica` | diode-connected 10/4 um tail unit with dummies in its own ring | vf vss |
| `ota` | the source-degenerated transconductor, `mirror` above `pair` above a 10/4 um tail unit | inp inn out vf vdd vss |
| `cap_array` | C1 and C2 in mirror-symmetric columns of cap_cmim units on one centroid (*Channel primitives*, Capacitor array) | c1 c2 vss |
| `tail_bank` | the tail units of gm1 to gm4 (1:10:10:1) with t2 and t3 in common-centroid quads, p+ ring | t1 t2 t3 t4 vf vss |
| `ladder_segment` | one straight rppd of 0.8 by 77 um with Metal2 heads, p+ ring (*Channel primitives*, Ladder segment) | a b vss |
| `channel` | the gyrator bandpass drawn from the cells above, with a source follower on `out` (*Gyrator channel*) | vin out vcm vf vb vdd vss |
| `bias` | the PTAT core on 14 ladder units, its start-up, the mirrors into the ladder, the replica and vb, and the bottom-tap follower (*Bias cell*) | top bottom vref vb vdd vss |
| `array4`, `array8`, `array10` | 4, 8 or 10 channels abutted on their straps, a ladder segment under each channel but the last and `bias` at the left end, the segment scaled so that every array spans the same band, 21.5 to 115.1 kHz at tt with the trims open (the corners move the band, *Filterbank array*) | vin vb out0 ... outN-1 vcm vdd vss trim_top trim_bottom |

The guard ring has no cell of its own, because a cell without devices is refused by the LVS check. It is signed off inside `hv_nmos` and `hv_pmos`, and `ring::is_closed` checks its closure in the generator's own model.

Each port is labelled on metal in the top cell: tracks and the straps of `channel` and `bias` on Metal3, rings on Metal1, the `out` spine of the `ota` and the ends of `ladder_segment` on Metal2, the buses of `cap_array` on TopMetal1 and its bottom plate on Metal5. Dummies have drain, gate and source on their rail and are written to both netlists.

## Views

`olobank views [--kit ihp-sg13g2] [--out build] [--set NAME=VALUE ...] [CELL ... | arrayN ...]` writes, for each cell or array:

| File | View |
|---|---|
| `build/gds/CELL.gds` | layout, 1 nm database unit; an array holds the channel, segment and bias cell as sub-structures without labels |
| `build/spice/CELL.spice` | ngspice subcircuit with the kit's model names and `ng`; an array's file holds the subcircuits of its cells first, each instance written out |
| `build/lvs/CELL.spice` | one device per drawn finger, compared by `signoff` |
| `build/lef/CELL.lef` | CLASS BLOCK abstract: each port on the metal under its label, all other metal as OBS |

Sizes (`pair_w`, `pair_l`, `mirror_w`, `mirror_l`, `tail_w`, `tail_l`, `cap_unit`, `segment_w`, `segment_l`, `follower_w`, `follower_l`) can be changed with `--set` in um, and the counts `pair_fingers` and `tail_units` (units of gm1 and of gm4, one or an even number) as whole numbers. `cap_unit` sets the side of the cap_cmim unit in both `cap_array` and `channel`. A missing or garbled value, a size outside the kit's range (for example a cap_cmim unit below MIM.a or an rppd body below Rppd.a or Rppd.e), an odd finger count for the pair, an odd tail unit count above one, an unknown cell or a kit other than ihp-sg13g2 is refused with a message and exit code 2, and no file is written.

lef21 0.2 writes the macro's first line as `MACRO name ;`, which the LEF reference does not allow and OpenROAD refuses, and its newest published release writes the same line. `layout::lef::write` therefore corrects that one line after lef21 has written the library and fails unless exactly one line changed. The correction leaves every other byte as lef21 writes it, so lef21 keeps the rest of the format without a second writer to maintain, and a lef21 that writes the line correctly makes the correction fail, which shows that it must then be taken out.

`arrayN` names an array of N channels, from 2 to 64, whose cap_cmim keeps MIM.gR, the kit's most cap_cmim area on one chip (174,800 um2). At the default sizes that is at most 60 channels, and `array61` is refused with a message that names the rule and the largest array. Without names, `olobank views` writes every cell and `array4`, `array8` and `array10`. An N below 2 or above 64, an array over MIM.gR or a garbled name (`array`, `arrayx`, `array08`) is refused in the same way, and nothing is written, also for the other names on the line.

`olobank area REPORT CELL ...` compares each cell's box from the generator with `CELL.area_um2` in a signoff report and fails beyond 1%.

## Sizing and characterisation

The sizing module (`crates/design`, `sizing`) holds the transconductor's gm in weak inversion and from operating-point values, the tank's w0, Q, K and damped centre frequency wc, the unit tail current I_f for a target fc at a tail ratio (10:10:1:1 by default), Q with output conductance on v1 and v2, and the excess phase of gm2 and gm3 with the Q it predicts. Bad input (a current, capacitance or gm that is zero or negative, kappa outside 0 to 1, or 4 gm2 gm3 <= gm4^2 for wc) is refused with a message.

`olobank op [--limits signoff/channel.limits.toml] [--corner tt] [--vcm 2.0] [--cap 2p] [--out build/op] CURRENT ...` runs ngspice on the schematic netlist of `ota`, fed from `replica` at each tail current, at a corner of the limits file. It prints each device's kappa, gm three ways (from the operating point, from the weak-inversion equation with each device's kappa, and from .ac), the output conductance and the Q predicted for a channel with this ota as gm2 and gm3 and a second run at a tenth of the current as gm1 and gm4. A missing device, an unread or repeated value, or any ngspice error fails with exit code 2.

`olobank wc --temp C --c1 F --c2 F --ib2 A --ib3 A --ib4 A --gm2 GM:GMS:GM_D:GMS_D --gm3 ... --gm4 ...` prints the damped centre frequency of the tank from the paper's weak-inversion gm of gm2, gm3 and gm4, kappa_in kappa_d Ib / (2 (1 + kappa_d) VT), with VT at the temperature C. Each `--gm` is given once for each half of its pair, with gm and gms (gm + gmb + gds) of the input device and then of the diode, from which the sizing module takes each kappa as gm/gms. `--ibN` is the tail current of gmN. The ac bench calls it for the row wc_agreement.

`make transconductor` runs the bench `benches/transconductor.sp` through `signoff sim` on the extracted `ota` at every corner, for gm, gm/Ib, the 1% THD input and the tail node from 1 to 300 nA. No specification row reads it, so `signoff run` leaves it out. `benches/sim_figures.py` reads every figure from each corner's `post.log`, since `signoff sim` prints only the first 30, and writes them to `build/transconductor.csv`. A failed run, a missing corner or figure or a garbled value fails the target. The figures and their runs are in *Transconductor characterisation*.

## Channel benches

The benches of the channel's rows are Python commands in `benches/channel.py` (tune, ac, idd, dr, mc and law), listed in `signoff/channel.toml`. `signoff run` runs them on the extracted channel at tt, slow_cold and fast_hot, the corners of the locked limits, and mc over 40 mismatch samples at tt. Slow_cold takes the kit's worst-case resistor and capacitor corners (wcs) and fast_hot its best-case ones (bcs).

Each bench writes ngspice decks with the header and cells that `signoff` supplies and measures with `benches/measure.py`. The testbench feeds `replica` with a current I_set, which sets vf and so the centre frequency, feeds vb from a second `replica` with 200 nA and holds vcm at 2.0 V. The tune and ac rows hold the channel at the Q-10 setting, the 10:10:1:1 ratio of the tails of gm2, gm3, gm4 and gm1, which is fixed in layout and gives Q = 10 to first order. The ac, dr and tune benches run with `out` open and at the permitted load (1 pF in parallel with 10 Mohm) and print the worse figure of each row. The searches run in Python on figures that each ngspice run writes, so no bench uses an ngspice measure that may fail and none lists `may_fail`.

The mc bench gives Q and fc at the nominal 50 kHz I_set, and again with vf held at the nominal tap voltage. A tap is a node of the ladder, and in the array its voltage is the vf of one channel. `signoff/crossings.toml` holds the crossings of the corners, at which `signoff sim signoff/crossings.toml ac` runs the ac bench outside CI, again whenever the channel's sizes or floorplan change (*Channel at the crossings of the corners*).

`make studies` runs the ac bench on a schematic with an 8/4 um mirror, and the feed bench (THD with vf fed through the replica and with vf held) on the drawn channel and on the earlier 4/4 um bank, through `benches/study.py`. `make mismatch` builds each variant of `benches/mismatch_variants.toml` from its sizes, runs the mc bench on 40 fixed-seed mismatch samples of its schematic (`benches/mismatch.py`) and writes `doc/mismatch.csv`. `benches/mismatch_hand.py` gives the same spread by hand from the kit's mismatch coefficients. Methods, figures and the runs that made them are in *Gyrator channel*, *Channel Q under mismatch* and *Q-bias law*.

## Bias benches

The benches of the bias cell are Python commands in `benches/bias.py` (bias, startup and temperature), listed in `signoff/array.toml`, in which `bias` and `ladder_segment` are extracted with wire resistance. Each testbench holds the bias cell at the corner's supply and a ladder of seven `ladder_segment` cells in series from `top` down to `bottom`, with the taps t1 to t6 between them. A 0 V source between `top` and the first segment measures I_L, and no other source feeds the cell. The replica (the NMOS with drain and gate on vref and source on vss) and the degenerated core device (every NMOS finger with gate na and source ns) are found by their nets, so the benches read the schematic and the extracted netlist alike.

| Bench | Analysis | Figures |
|---|---|---|
| bias | .op | iref_na, il_na, icore_na, dv1_mv to dv7_mv, dv_mean_mv, tap_error_mv (row tap_follow), v_bottom_v, v_vref_v, v_vb_v, idd_ua |
| startup | vdd ramped from 0 in 10 us, and a .op with .nodeset at the zero-current state | current_error_pct (row bias_startup), il_ramp_pct, iref_ramp_pct, il_nodeset_pct, iref_nodeset_pct, il_steady_na, iref_steady_na |
| temperature | .op at 0, 27 and 85 C in one ngspice run | iref_0c_na, dv_mean_0c_mv and the same at 27 and 85 C |

The steady currents of the startup bench come from a plain .op at the full supply, and current_error_pct is the worst of the four deviations. The transient runs to 105 us with a step of at most 0.1 us, and the pwl of vdd has a corner at 100 us, so ngspice places a point there and I_L and I_ref are read at 100 us itself. The zero-current state holds na, ns, vref, vb, top and bottom at 0 V and pb at the supply, on every piece of each extracted net.

No row reads the temperature bench, so `signoff run` leaves it out. `make bias-temperature` runs it at tt through `signoff sim` and keeps the output in `build/bias_temperature.txt`. The corner's process and resistor sections act on it, so it runs at any corner that `signoff sim` is given.

The time of each run on two cores is in the table under Tests.

The temperature bench on the extracted cell at tt, from `make bias-temperature` at commit 1c56314, gives I_ref of 3.68, 4.02 and 4.75 nA and a mean segment step of 7.20, 7.90 and 9.42 mV at 0, 27 and 85 C.

`tests/python/test_bias_hand.py` runs the bias and temperature benches at tt on the schematic `build/lvs/bias.spice`. It holds each segment's dV to VT ln(M) (I_L/I_core) R_seg/R_ptat, with the design values M = 8, I_L/I_core = 2 and R_ptat of 14 segments, and I_ref at 0 and 85 C to the PTAT ratio (T/300.15) R(27 C)/R(T), each within 5%. R(T) applies the tc1 and tc2 of the rppd's r3_cmc card to the body and its tc1rc and tc2rc to the two heads.

## Array benches

The ratio bench is a plain ngspice deck, `benches/ratio.sp`, whose post script `benches/ratio.py` measures what it wrote. It runs the extracted `array8` with wire resistance on its own bias cell and ladder, with vin at vcm carrying an AC amplitude, every output at the permitted load and the trims open, at tt, slow_cold and fast_hot for fc_ratio and in 10 fixed-seed mismatch samples at tt for fc_ratio_mismatch (*Filterbank array*, Adjacent ratio). The idd bench is a Python command in `benches/filterbank.py`, listed in `signoff/array.toml` and run by `signoff run` on the extracted `array8`, with wire resistance, at tt, slow_cold and fast_hot and 3.3 V, as the row supply_per_channel sets. The testbench holds vdd, vss, vcm at 2.0 V and vin at vcm, and leaves vb and the outputs to the array. In its bias case nothing else is driven, so every tail current comes from the array's own bias cell. In its trim case a source on trim_top drives the top tap, and its voltage is searched by secant steps on log fc until fc of out7 lies within 0.2% of 100 kHz. A .op at that voltage gives the row's figure, which is the current from vdd plus the magnitudes of the currents of the trim, vcm and vin sources, divided by N. In each case the bench finds, by their nets, the tail units of each channel, each channel's follower, the bias cell's PMOS into the top tap and its other PMOS on vdd. It fails unless their currents, with the trim current in the trim case, add up to the current of the sources within 2%.

| Bench | Analysis | Figures |
|---|---|---|
| ratio | one .ac of 200 points a decade from 5 to 400 kHz, every output at 1 pF and 10 Mohm | ratio_error_pct (rows fc_ratio and fc_ratio_mismatch), worst_pair, ratio0 to ratio6, design_ratio, fc0_hz to fc7_hz, fc_bottom_hz, fc_top_hz, span, span_error_pct, in_order, peak_gain_min, peak_gain_max |
| sweep | .ac of `array4` at the permitted load, then a 2 ms transient under a downward hyperbolic sweep from 100 kHz to 4 kHz at 20 mV | order_ok (row sweep_order), peak0_us to peak3_us, fc0_hz to fc3_hz, sweep0_hz to sweep3_hz, envelope0_mv to envelope3_mv, min_gap_us, sweep_error_pct, worst_channel, channels_crossed |
| idd | .op of the bias case; .ac search of the trim voltage, then .op | idd_per_channel_ua (row supply_per_channel), drawn_ua, idd_ua, channels_ua, followers_ua, ladder_ua, bias_ua, i_trim_na, parts_error_pct, i_bottom_na, i_top_na, top_to_bottom, fc_top_hz, v_trim_v, searches; the bias case's figures with _bias before the unit, and v_top_bias_v |
| spacing | one .ac of each of `array4`, `array8` and `array10` at tt, every output at 1 pF and 10 Mohm | per array: fc0_hz to fcN-1_hz, each adjacent ratio, design_ratio, ratio_error_pct and worst_pair, span and span_error_pct, in_order |

No row reads the spacing bench, so `signoff run` leaves it out and `signoff sim --corner tt signoff/array.toml spacing` runs it (*Filterbank array*, Ladder step). `tests/python/test_spacing.py` holds its figures to a geometric array by hand, picks the worst pair in either order, refuses missing or garbled frequencies and checks its one grid against a refined one.

The sweep bench is the deck `benches/sweep.sp`, measured by `benches/sweep.py` from the envelope of each output (*Filterbank array*, Sweep). `tests/python/test_sweep.py` holds the measurement to synthetic envelopes out of order, closer than the resolution, never peaking, without signal, off a uniform grid, garbled or missing, and picks the worst frequency error in either order.

`tests/python/test_ratio.py` holds the ratio bench's measurement to synthetic responses: a pair just past and just inside 8% in each direction, the worst pair and the least and greatest peak gain in either order, an output with no peak, a missing output, and a garbled or empty .ac file, and the post script exits non-zero without its file. `tests/python/test_ratio_hand.py` runs the bench's deck on the flat schematic of `array8` at tt and holds the ratio of channels 3 and 4 within 2% of exp(kappa dV / VT), with dV and the tail units' kappa (VT gm/Id) from a .op, and shows that a doubled or halved dV or a swapped pair falls outside.

`tests/python/test_array_bench.py` runs the idd bench at tt on the flattened schematic of `array4`. It holds both cases' tail currents to a geometric ladder by hand and I_L to 80 I_ref, and checks that the trim case puts the top channel within 0.2% of 100 kHz with a trim current whose sign follows the tap's shift. Without simulation it checks:

- the sum of the parts just past 2% on either side, in both cases;
- a missing part or source current, and a garbled or non-positive value;
- a sinking source counted by its magnitude, in both signs;
- a search that does not converge within its count, or that leaves the supply;
- a missing tail unit or mirror, and garbled ports;
- that no net on rppd units alone takes a nodeset.

## Solver

ngspice solves with its sparse solver unless a deck sets `.option klu`, which the kit's `.spiceinit` leaves commented out. The tune, ac, idd, mc and law benches of the channel, the bias, startup and temperature benches of the bias cell and the idd bench of the arrays set it. The .op of the ac bench's wc figure, on the schematic, keeps the default solver, because KLU finds the matrix singular at the noise node of a 16/1 um input device at the sf crossing. The dr bench and the transconductor bench keep the default solver, because ngspice 45 runs no .noise under KLU and their figures moved by more than the 0.1% that a change of solver may move a figure. `benches/solver_study.py` compares every figure that the benches of two `signoff` runs printed and fails beyond 0.1%. A residual near zero, such as parts_error_pct, is held to 0.1% of its bound instead.

The default solver ran at commit c950f4e (`signoff run signoff/channel.toml -j 2 --only spec` and the same for `signoff/array.toml`, each pinned to two cores). KLU ran with the benches of commit 0fb7aae in the same way and at the same time on two other cores, the bias benches at commit bbe9416 with `signoff sim signoff/array.toml BENCH --corner CORNER` (*Bias cell*, Method notes), and the transconductor bench with `make transconductor` at both.

| Bench | Worst change under KLU | Seconds at tt, slow_cold, fast_hot, default | With KLU | Solver kept |
|---|---|---|---|---|
| tune | 0.005% (q_at_fc_low_open) | 103, 113, 96 | 38, 44, 27 | KLU |
| ac | 0.025% (wc_error_pct_open) | 77, 66, 49 | 37, 30, 27 | KLU |
| idd (channel) | 0.0002% | 22, 18, 14 | 7, 7, 10 | KLU |
| mc | 0.001% | at most 18 a sample | at most 8 a sample | KLU |
| law | 0.001% | 48, 70, 51 | 15, 32, 18 | KLU |
| dr | 9.3% (thd_1m4_pct_load) with every deck but .noise on KLU, 0.89% with only the .ac searches | 265, 268, 291 | 107, 112, 101 | default |
| transconductor | 3.4% (vd_thd1_20n), and ib by up to 1.05% | | | default |
| bias, startup, temperature | 0.0003% | | | KLU |
| idd (array8) | 0.002% of the 2% bound (parts_error_pct), every other figure unchanged | 185, 171, 116 | 25, 32, 20 | KLU |

The 1.4 mV THD of the dr bench (about 0.03%) lies near the floor of the transient's numerical error, so a change of the operating point by a part in 1e5 moves it by a few percent. With the dr bench wholly on the default solver its figures equal those of the default run (`signoff sim signoff/channel.toml dr` at commit 87e2277). No run with KLU printed a vmax warning of the rppd model.

## Generation benchmark

`make bench` builds the release binary, writes the views of array10 and array60 into `build/` and runs `benches/generation.py`, which prints a table and keeps it in `build/bench/generation.txt`. It is not part of `make test` and holds no time against a limit. For each array, `olobank views` (all four views) is run five times, and so is a drawing of every transistor of the array's ngspice netlist as one instance of the kit's own PCell with the device's w, l and ng, written to GDS. The PCells are `nmosHV` and `pmosHV` of the SG13_dev library. A device of a subcircuit is counted once for each instance of the subcircuit. The table gives the device counts, the number of PCell variants, the median and the least time of each side and the ratio of the medians.

The library is loaded in a plain `klayout.db` session by importing `sg13g2_pycell_lib` from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python`, with the `cni` package of `pycell4klayout-api` on the module path. Every PCell run takes a fresh interpreter, because the library keeps each variant that it has produced and a second run in the same process would only copy cells. The PCell side is timed from the first variant to the end of writing the GDS, without the import of the library, which the table gives on its own row. The olobank side is timed around the whole process. The PCell side draws the transistors alone, flat, with no rings, routing, capacitors or resistors, so its time is that of a part of the array.

The figures of one run, with its commit, are in *Filterbank array* (Generation benchmark).

The netlist reader refuses any line other than a comment, `.subckt`, `.ends` or a subcircuit call, a call of an unknown subcircuit, a kit device with other nodes or parameters than the generator writes, and `m=` on any line, because the project never writes it.

## Tests

`make test` runs these steps in order and stops at the first that fails. The crates are tested in one `cargo test --workspace`, and the netlist writers of `circuit` are tested through the cells of `design`.

| Step | Contents |
|---|---|
| `make format` | `cargo fmt --check` over the workspace |
| `make clippy` | clippy on every target, with warnings as errors |
| `cargo test -p layout` | rule values against the kit's table, the grid, LEF pins and the area that a layer covers |
| `cargo test -p primitives` | device rows and rings at the rule limits, and the rules and centroids of `cap_array`, `tail_bank` and `ladder_segment`, folded or not |
| `cargo test -p design` | the sizing equations, the channel's wiring, tails and straps, the tiler's joins for 2, 4 and 60 channels with each condition of its check broken by one small change, the ladder step of each N, MIM.gR at 60 and 61 channels, both netlist writers with instances and the cell lists |
| `cargo test -p olobank` | the command line with arrays at and past 2 and 60 channels and past 64, `op`, `wc` and `area`, and the ota's gm against .ac |
| `pytest` | the guard-ring check, the measurement, bench and study scripts, ngspice figures at tt against hand values, and the hand estimate of the Q spread against the schematic spreads of the mismatch study |
| `make guard-ring` | every gate of the cells with transistors inside a closed ring of its own, contacted and covered by Metal1, judged at the innermost ring around it |
| `make lef-read` | every LEF in `build/lef` read by OpenROAD after the kit's technology LEF with no error or warning and with the pins and obstructions of the file, and a LEF with the `MACRO name ;` line of lef21 0.2 refused |
| `signoff run signoff/channel.toml` | DRC, LVS, extraction and LEF of the ten cells of the channel, the channel benches and the planted faults |
| `signoff run signoff/array.toml` | DRC, LVS, extraction and LEF of `bias`, `ladder_segment`, `array4`, `array8` and `array10`, the bias, startup, idd, ratio and sweep benches and the faults of the bias cell and the arrays |
| `olobank area` | each cell's box against the area in the signoff report |

Wall time of each check from `build/signoff/channel/report.json` and `build/signoff/array/report.json`, at commit d3af578 with `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, pinned to two cores:

| Check | channel (s) | array (s) |
|---|---|---|
| lock | 0.3 | 2.1 |
| drc | 20.0 | 78.8 |
| lvs | 11.7 | 27.3 |
| pex | 49.5 | 60.6 |
| lef | 0.5 | 7.1 |
| spec | 585.8 | 609.1 |
| faults | 83.4 | 176.1 |

The whole run took 27 min 41 s against the 60 minutes that CI may take, building the crates from nothing, and ended green with both configurations at SIGNOFF PASS. The array's drc, lvs and pex, which hold the three arrays, took 2.8 minutes against the 10 of the time budget, its benches 10.2 minutes against 15 (which also hold the drift and ptat benches still to come), and the faults of both configurations 4.3 minutes against 8. The channel's benches and its 40 mismatch samples (spec) took 9.8 minutes against 16. Magic extracts each small cell in about a second, but `signoff` runs it for a cell of over 1,000 um2 on a core of the run's pool, so the lvs and pex of the larger cells partly wait for bench runs to end. Each bench run, in seconds at tt, slow_cold and fast_hot (from the first to the last file of its run folder), against the `minutes` it is given:

| Bench | Cell | Seconds | minutes |
|---|---|---|---|
| tune | channel | 36, 47, 35 | 5 |
| ac | channel | 20, 19, 18 | 3 |
| idd | channel | 6, 5, 4 | 2 |
| dr | channel | 223, 250, 256 | 10 |
| mc | channel | at most 10 a sample | 4 |
| law | channel | 25, 23, 15 | 3 |
| bias | bias | 2, 2, 2 | 1 |
| startup | bias | 7, 8, 7 | 1 |
| idd | array8 | 87, 67, 78 | 5 |
| ratio | array8 | 37, 49, 32, and at most 36 a sample | 3 |
| sweep | array4 | 127, 127, 150 | 5 |

The sweep bench runs a 2 ms sweep where the time budget plans 1 ms, because at 1 ms the envelope peaks lie further from the sweep's frequency (*Filterbank array*, Sweep). The spacing bench is not part of CI.

## Faults

| Fault | Planted in | Must fail |
|---|---|---|
| `removed_guard_ring` | the matched pair loses the active of its guard ring | `make guard-ring` |
| `gm4_half_mirror` | the tail bank draws gm4's tail unit at half width, in both views | spec:q_high |
| `cut_well_spacing` | NW.f cut to half in the rules module, which sets the space between each mirror's NWell and its pair's p+ ring in the channel | drc |
| `removed_startup_injector` | the bias cell is drawn without the start-up's injector, in both views | spec:bias_startup (array) |
| `channel_edge_removed` | the channel's straps end with the rest of the cell, so abutted channels leave 60 nm between their p+ rings | drc (array) |
| `shorted_ladder_tap` | a Metal2 jumper across the ladder segment under channel 3 (the top segment in `array4`), with the join written into the description, so channels 3 and 4 of `array8` sit on one tap | spec:fc_ratio (array) |

Each fault is a patch in `tests/cases/faults/` named after it.

## Open items

`signoff/pending` lists every specification row, cell, view and fault that is not built or not met. CI prints it. Nothing is released while it holds a row.
