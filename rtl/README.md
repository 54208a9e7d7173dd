# Control logic

`pomrel_ctrl` runs every change of DVFS point on the received reference: the preset from a stored
band code, the binary band search when there is none, lock and loss of lock, and the write port.
`pomrel_cosim` wraps it in one input and one output vector for ngspice's d_cosim.

## Bench

`rtl_bench.sh` is the sign-off bench `rtl`. It lints every module with `verilator --lint-only -Wall`
(a warning counts as a failed check), builds `tb/rtl_bench.cpp` against the loop model's sources
in `model/`, runs the scenarios, and runs the Icarus reset test (`reset_test.sh`). It prints
`failures`, `scenarios` and `reset_unknowns`, and lists each scenario that missed by name.

The scenarios close the loop around the Verilated logic in the event-driven model, on the tt
block figures in `tests/cases/blocks_tt.json`. The ref edges come from the model, and outputs are
read 6 ns after each edge. We drive the write port ourselves rather than through the model's
`write`, so that every write can sit at the writer's minimums (high 4 ref cycles, low 2).

| group | scenarios |
|---|---|
| searches | a search at each point, its code then preset on return |
| presets | every ordered pair of points from stored codes (20) |
| calibration failures | every band too slow, every band too fast, a preset that never locks (pump currents set to zero) |
| fb | a dead ring, dead bands below the searched one, fb at 2.4 x ref on the first trial |
| writes | points 5 to 7, address 7, a code without its valid bit, forget all codes |
| writes during a change | a search (stored and unstored point), a preset at cycles 6 to 40, 7 cycles before lock, on the lock edge, one cycle after it |
| reset | during power-up, search, preset, while locked, after a failed calibration |
| loss of lock | an 8 ns step of the reference's phase, with and without search on loss |
| minimum writes | the whole write sequence at 20 phases across a ref cycle |

Scenarios that need a dead, slow or fast ring or a pump with no current change a copy of the
block figures in memory. Every ref cycle of every scenario is checked for the following:

- `out_en` is low from the edge on which a point write takes effect until `lock` rises, rises only
  with `lock`, and is high only with the loop closed.
- `lock` rises only after 32 cycles with `pfd_rst`, `div_rst` and `gear` low.
- a point write clears `lock` and `lol` and opens the loop, and any other write leaves a locked
  point alone.
- `lol` falls only at a point write or reset.
- the thermometer and binary band lines agree with `band`, and the analog part sees the same band,
  ratio, `cp_en`, `pfd_rst`, `div_rst` and `out_en` as the logic drives.

A write takes effect two edges after the edge on which the first synchroniser flop takes
`wr_en`. Where a change of `wr_en` lands within 150 ps before or 50 ps after a ref edge, a seeded
draw decides whether the flop takes it at that edge or the next. Only the sweep's first phase
(0.05 ns ahead of the edge) falls in that window, and it has 36 such draws.

A search is judged against the ring's curve. The kept band must run no more than 1.5 counts in
32 above the target, and the band above it no more than 1.5 counts below.
