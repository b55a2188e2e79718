# Sequencer flow

The wake-up sequencer (`rtl/wake_seq.sv`) goes through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2 with the sg13g2_stdcell library, from RTL to a routed and filled layout. `make flow` runs `flow/run.sh`, which calls the flow in `$FLOW_HOME` (default /opt/orfs/flow) with `flow/config.mk` and works in `build/flow/`. Nothing of the flow is copied into the project. The same script then times the final database, counts its markers and runs the self-checking testbench on the routed netlist. The `flow` bench of `signoff/dipper_wake.toml` calls `make -s flow` and judges what it prints.

The flow uses two cores (NUM_CORES=2) and a fixed detailed-routing seed (OR_SEED=1). Four runs gave the same slacks to the last printed digit.

## Floorplan

Synthesis (Yosys with read_slang) gives 44 cells, among them 18 flops and the two `sg13g2_lgcp_1` clock gates that the RTL instantiates. The platform lists `sg13g2_lgcp_1` as dont-use, which keeps the tools from adding one and leaves the two instances in place.

| item | value |
|---|---|
| die | 103.0 x 103.0 um |
| core | 67.7 x 64.3 um, 33 % used |
| cells after routing | 72, and 816 fill cells |
| added by the flow | 14 clock buffers and a dummy load on the clock tree, 6 hold buffers (`sg13g2_dlygate4sd3_1`), 4 port buffers (`pd` and the outputs), 2 buffers from placement repair, 1 tie cell |
| supply grid | the platform's own, rings and stripes on TopMetal1 and TopMetal2 |

The core is set by CORE_UTILIZATION = 25, and the die keeps the platform's 17.5 um margin for the supply rings. The tracks follow the cells' grid (0.48 um across, 0.42 um up, on Metal1 to Metal5, `flow/make_tracks.tcl`), and global routing runs with a layer adjustment of 0.3 (`flow/fastroute.tcl`). The clock tree is built with clusters of at most 8 sinks, because the Liberty fanout limit of 8 holds on clock nets too, and a buffer distance of 100 um. The fill is `sg13g2_fill_1` and `sg13g2_fill_2` alone, because the kit's decap cells can break M1.b.

## Constraints

`flow/constraint.sdc` is read by the flow at every step and again by the timing sessions on the final database.

| port | constraint |
|---|---|
| `clk` | clock `clk`, 1000 ns, driven by `sg13g2_buf_4` |
| `comp` | clock `comp`, asynchronous to `clk`, driven by `sg13g2_buf_1` |
| `pd` | asynchronous, `set_max_delay 50 -ignore_clock_latency` from the port, no hold check, driven by `sg13g2_buf_1` |
| `hit`, `rst`, `pre` | output delay 200 ns max and 0 min against `clk`, load 20 fF |

Every cell and net is derated by 5 % (0.95 early, 1.05 late), and the clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

comp has a clock of its own because it clocks the capture flop (`caught`). A flow that defines only `clk` leaves that flop unclocked, so its clock net gets no tree and its pins no checks. With `comp` defined, the capture flop is a clocked register with a built clock net and a pulse-width check. Its paths to `clk` are crossings, and `set_clock_groups -asynchronous` cuts them: comp into `comp_meta` and `caught` into `caught_meta` each end in a two-flop synchroniser, and the clear from `armed` is released only after two low samples of comp. No path runs from one `comp` register to another, so the figures below come from the `clk` domain, the `pd` bound and the asynchronous checks on the flops that `ready` resets. The period of `comp` is nominal and only sets the waveform of the pulse-width check.

pd is asynchronous to clk and reaches the release flops' resets and the enable of the first clock gate. Its delay is bounded to 50 ns, a tenth of the low phase of clk, and it has no hold or removal check.

## Timing and markers

The flow repairs timing at slow and fast together (CORNERS = slow fast) on the kit's Liberty under `$PDK_ROOT`, with 0.1 ns to spare for setup and hold. `flow/timing.tcl` then loads the final database with one corner at a time, reads the committed SDC and the flow's extraction (`6_final.spef`, from the platform's single set of OpenRCX rules), propagates the clocks and prints the worst setup and hold slack over all path groups, the asynchronous checks and the `pd` bound included.

| corner | Liberty | worst setup slack | worst hold slack |
|---|---|---|---|
| slow | `sg13g2_stdcell_slow_1p08V_125C` | 49.454 ns | 0.367 ns |
| fast | `sg13g2_stdcell_fast_1p32V_m40C` | 49.769 ns | 0.123 ns |

The worst setup path is the `pd` bound into the enable of `sequence_gate`. The `clk` paths have 798 ns of slack or more, the least on the outputs with their 200 ns delay. The worst hold path is `count[0]` into itself at fast.

`violations` adds up the markers of the routed design:

- detailed-routing DRC markers kept in the final database;
- nets that break the antenna rules (`check_antennas`);
- signal and clock nets with more than one pin and no wire;
- a failed `check_placement`;
- markers of the platform's KLayout deck (`sg13g2_minimal.lydrc`) on the final GDS, except those of the density and coverage rules.

The density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) are whole-chip rules that the chip's fill must meet, so `flow/figures.py` counts their markers apart as `density_markers` and no row judges them. On this macro every one of those 15 rules gives one marker over the whole cell, because the macro carries no fill shapes.

## Results

The run below is `signoff sim signoff/dipper_wake.toml flow --corner typ --out build/flow_work/sim` on the work tree after commit c4a2f58, on two cores of a shared 8-core machine. The flow took 67 s and 69 s in two such runs, and the whole bench 69 s and 72 s.

| figure | value | row | limit |
|---|---|---|---|
| `flow.setup_slack_ns` | 49.454 | flow_setup | 0 min |
| `flow.hold_slack_ns` | 0.123 | flow_hold | 0 min |
| `flow.violations` | 0 | flow_route | 0 max |
| `flow.routed_failures` | 0 | routed_bench | 0 max |
| `flow.routed_unknown_outputs` | 0 | routed_reset | 0 max |
| `flow.density_markers` | 15 | none | |

The script stops with an error, and the bench fails, when the flow or a timing session fails, or when a slack, a marker count, the DRC report or a testbench result is missing or cannot be read. `tests/test_flow.py` checks the reader on known and garbled reports in `tests/cases/`.

## Routed netlist

The testbench `tests/logic/wake_seq_tb.sv` runs unchanged on the flow's final netlist (`6_final.v`) with the kit's Verilog cell models, in Icarus. The testbench reads only the ports, so no change was needed for the netlist. The flow writes the netlist without its physical-only cells (the fill), and every other cell has a model in the kit, so Icarus stops on any cell without one. The models carry zero delays, so this run checks function and reset of the routed netlist, and its timing is left to the sessions above. It gives 0 failures and 0 unknown outputs, as the RTL does. A copy of the netlist with the `hit` port buffer disconnected gave 8207 failures and 7998 unknown outputs.

## Planted fault

`tests/faults/wake_seq_single_low_arm.patch` arms the capture on one low sample of comp (`comp_sync`) in place of two. After comp falls, the capture is armed one clock earlier than the reference model expects. The directed tests pass, and the random pulses give 39 failures, flags where the model has none or one clock ahead of it, so `logic_bench` fails. The patch applies with no fuzz (`patch -p1 --dry-run`), and `make logic` on a patched copy in `build/flow_work/fault_copy` reported 39 failures against 0 on the clean tree.

## Open points

- The timing sessions use the platform's one set of extraction rules at both corners, not a maximum and a minimum RC.
- The crossings between `comp` and `clk` carry no delay bound, because the clock groups cut them.
- The density markers stay for the chip's fill.
