# kisquench

kisquench is a Python layout-primitive library for the SKY130 process and the SPAD row that is built with it. The row contains eight actively quenched SPAD pixels and a current-steering summing output, whose OUTP current counts the dead pixels and can stand in for an APD at the input of a transimpedance amplifier. The pixel follows the automatic diode reset of "Single Photon Avalanche Diodes for Optical Communications" (Chitnis), chapter 3, and the output follows the current-steering readout of its chapter 5, with every figure re-derived for SKY130.

Every cell is drawn in xschem, netlisted to SPICE by make and laid out by the `kisquench` package from the sizes in its netlist. Devices come from Magic's SKY130 device generator, and klayout.db places and wires them.

## Tools

You need these tools on your PATH, and the sky130A kit under `$PDK_ROOT`.

| tool | used for |
|---|---|
| Magic | device generation, extraction and DRC in sign-off |
| KLayout (and its Python module `klayout.db`) | layout generation and DRC in sign-off |
| netgen | LVS in sign-off |
| ngspice | sizing script, benches and sign-off simulation |
| xschem | schematics and their netlists |
| `signoff` | the project's sign-off |
| Python 3.11 with numpy and pytest | the package and its tests |

## Building and testing

| command | what it does |
|---|---|
| `make` | builds every netlist and layout, then runs `signoff run signoff/kisquench.toml` |
| `make test` | runs the pytest suite, builds every cell and runs sign-off whole |
| `make check-rings` | runs the guard-ring closure check, `python -m kisquench.rings GDS CELL`, on every cell with thick devices |
| `make sizing` | runs `python -m kisquench.sizing` and rewrites `doc/sizing.rst` |
| `make study-rc` | runs the pixel's benches on its R/C netlist at ss_cold and ss_hot, into `build/study/pixel-rc/` |

Netlists go to `build/netlist/` and layouts to `build/gds/`. Neither is committed. Each cell's generator gives its floorplan, the rows of device islands that the placer draws and wires; `doc/layout.rst` explains how to write one.

Only a last line of `SIGNOFF PASS` from `signoff run` means that the design is signed off. `SIGNOFF OPEN` means that every failing item is on a row of `signoff/pending`, which lists what is not met or not built yet, each with its reason. CI (`.ci/run`) runs `make test` and prints that list at the end.

## Cells

| cell | contents | supplies |
|---|---|---|
| `cascode_mirror` | one reference and one cascoded output, four pfet_g5v0d10v5 of 20/1 um side by side in one n+ ring, and a p+ tap for VSS | VDDH, VSS |
| `current_switch` | one differential pair of pfet_01v8 switches, 10/0.15 um each, on one n-well and n-tap | VDD |
| `ring_island` | one nfet_g5v0d10v5 in a p+ ring beside one pfet_g5v0d10v5 in an n+ ring | VDDH, VSS |
| `tiler_demo` | four pfet_01v8 units of 2/0.5 um between two dummies tied to VDD, placed by the tiler | VDD, VSS |
| `level_shifter` | 1.8 V to 3.3 V shifter in two rows: 8/0.5 um thick pull-downs in one p+ ring beside the inverter's nMOS, and above them the cross-coupled 1/0.5 um thick pull-ups in one n+ ring beside the inverter's pMOS | VDD, VDDH, VSS |
| `pixel` | actively quenched SPAD front end of 78 devices in 1995 um2 (`make signoff` on commit b72bd5d): quench switch MG, reset switch MR, keeper, skewed sense on the cathode, a dead latch that gives PULSE, a reset latch, the hold monostable and reset timer, the MR/MG interlock and `level_shifter`, laid out flat by its own floorplan | VDD, VDDH, VSS |
| `nvt_island` | the copy's native cascode, one nfet_05v0_nvt of 10/1 um, beside a 10/4 um nfet_g5v0d10v5, each in its own p+ ring | VSS |
| `res_string` | three res_high_po units of 0.69/3.1 um in series on one p+ substrate tap | VSS |
| `pnp_pair` | two pnp_05v5_W3p40L3p40 side by side, collectors and bases on VSS | VSS |
| `summing_unit` | one summing unit cell in 475 um2: the driver's nMOS under its pMOS, and the 70/1 um source between its 10/0.15 um switches above them | VDD, VSS |
| `summing` | eight current-steering unit cells of about 100 uA (`summing_unit`: a 70/1 um pfet_01v8 source, a 10/0.15 um switch pair and its driver), the VBP diode over a replica switch, and its own VDDH reference (`summing_reference`) in closed rings, in 31754 um2 | VDD, VDDH, VSS |

## Benches

| bench | cell | what it prints |
|---|---|---|
| `levelshift` (`benches/levelshift.sp`) | `level_shifter` | `delay_ns`, the worse of the rising and falling 50 % delays into 20 fF with 50 ps input edges; `powerup_out_v` and `powerup_outb_v`, the outputs with VDDH up and VDD at 0 V |
| `quench` (`benches/quench.sp`) | `pixel` | `delay_ns` and `deadtime_ns` of one arrival at VQ = VDD, `pulses` (PULSE rising edges until 50 ns after re-arming), `recovery_ns` for an arrival during the reset phase, `kickback_mv` left on the idle cathode |
| `vq` (`benches/vq.sp`) | `pixel` | `deadtime_ns` of one arrival at VQ = 0 V |
| `enable` (`benches/enable.sp`) | `pixel` | `disabled_pulses`, `rearm_ns` (the worse of ENABLE rising inside a reset phase and inside a hold at VQ = 0 V) and `overlap_ns` of MG and MR |
| `idle` (`benches/idle.sp`) | `pixel` | `droop_pct`, the fall of the armed cathode over 5 us in percent of V_EX |
| `countloss` (`benches/countloss.sp`, post script `benches/countloss.py`) | `pixel` | `error_pct`, PULSE rising edges for the 200 arrivals of `tests/cases/arrivals_50mcps_seed1` against the non-paralysable rule applied to the same list, `tau_ns` (onset to the cathode passing vbrk again, from the same run), `counted`, `expected` and `model_error_pct` against N/(1 + N tau); the count-loss budget's window `window_ns` and `window_max_ns` (the cathode passing vbrk to MR's source-gate voltage below 0.5 V), `in_reset` (arrivals inside a window), `extra_ns` and `extra_max_ns` (their extra blindness P - tau) and `loss_estimate_pct` (N^2 W (P - tau)) |
| `mismatch` (`benches/mismatch.sp`, post script `benches/mismatch.py`) | `summing` | `unit_min_ua` and `unit_max_ua`, the least and greatest of the eight OUTP steps over a thermometer code from 0 to 8, `inl_lsb` against the end-point line (nan when the end-point step is under 50 uA), and `unit_ua`, the step that D0 steers |
| `glitch` (`benches/glitch.sp`, post script `benches/glitch.py`) | `summing` | `charge_fc`, the larger OUTP charge beyond an ideal step over the two edges of D3 with D0 to D2 high, and the signed `rise_fc` and `fall_fc` |
| `joined` (command `benches/joined.py`) | `summing` | the figures of `mismatch`, run on the extracted netlist with the wiring resistance of each joint between two res_high_po units set to 1 milliohm, which stands in for `summing_unit_low` while the extraction counts each head's slot licon that the kit model already holds |
| `compliance` (`benches/compliance.sp`, post script `benches/compliance.py`) | `summing` | `vout_v`, the highest OUTP voltage up to which the eight-unit current stays within 1 % of its value at 0 V, in a sweep from 0 V to 1.2 V |
| `refstart` (`benches/refstart.sp`, post script `benches/refstart.py`) | `summing` | `start_ns`, the time from the later supply at 90 % to the unit current staying within 2 % of its final value, with VDD ramped first (`order` 0) or VDDH first (`order` 1), and `unit_ua`, the final unit current |
| `rise` (`benches/rise.sp`) | `summing` | `rise_ns`, the 10 % to 90 % rise of OUTP into 300 ohm and 1 pF when D0 to D7 switch up together, and `step_ua`, the step of the OUTP current |
| `loop` (`benches/loop.sp`, post script `benches/loop.py`) | `summing` | `overshoot_pct`, the largest lobe-to-lobe ratio of the unit current and of VBP after D0 edges and 100 mV VDDH steps, with the figure of each signal and event |
| `powerup` (`benches/powerup.sp`) | `pixel` | `vdd_first_ua`, the largest 10 ns mean of the current pushed back into VDDH while VDD comes up first, and `vddh_first_ua`, the VDDH current 1 us after an arrival with VDDH up and VDD at 0 V |

The pixel benches drive the off-cell diode with the Haitz model in `benches/spad.sp`: a 250 fF junction, a latched avalanche branch of 200 ohm that fires on an arrival pulse only above breakdown and opens below 100 uA, and breakdown at `vbrk` on the cathode at every temperature. Its own tests are in `tests/test_spad.py`. Arrival lists for the count-loss bench are written by `tests/cases/make_arrivals.py` with a fixed seed, and each list says in its first line how it was made.

To see what a bench prints at one corner while you work, run for example `signoff sim signoff/kisquench.toml levelshift --corner ss_hot --schematic`. Leave out `--schematic` to simulate the extracted layout.

Sign-off judges the pixel's rows and the summing output's rows on their extracted layouts. The summing output is extracted with resistance and capacitance, and every simulation uses ngspice's KLU solver. The pixel is extracted with capacitance only in `signoff/kisquench.toml`, through the variable `pixel_parasitics`, because its benches run about 13 times slower on the R/C netlist and the whole run would not fit CI's budget. `make study-rc` runs its rows on the R/C netlist at ss_cold and ss_hot, and `doc/pixel.rst` compares the two. The summing benches start from the reference's operating point, with `.nodeset` on its nets, and read levels from 0.5 us on. `refstart` is the one bench that ramps the supplies from 0 V. The rows `ROW_cross_ss` and `ROW_cross_ff` repeat `quench_delay`, `deadtime_min`, `switch_overlap` and `enable_rearm` with VDDH at 3.6 V on the ss corners and at 3.0 V on the ff corners.

The specification is in `signoff/kisquench.limits.toml`, a locked copy that you must never edit. The sizing report is `doc/sizing.rst`, which covers the summing output's unit cell, mirror and reference and the pixel's switches, sense window, hold times and keeper. The pixel's design guide is `doc/pixel.rst`, the summing output's is `doc/summing.rst`, and `doc/design_review.rst` lists the findings of the plan's review and what covers each.
