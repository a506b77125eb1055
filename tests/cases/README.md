# Cases

`sky130_nfet_01v8_tt_coarse.npz` is a gm/ID table of the SKY130 nfet_01v8 at the tt corner (1.8 V, 27 C), with L = 0.15 and 0.5 um and VGS in 50 mV steps, from ngspice-45 and the sky130A models under PDK_ROOT. It was made in the repository root by:

```
python3 -c "from haultrim import kits, characterise as c; c.write(c.measure('sky130', 'nfet_01v8', kits.get('sky130').nominal(), lengths=(0.15, 0.5), step=0.05), 'tests/cases/sky130_nfet_01v8_tt_coarse.npz')"
```

`sky130_hand_comparator.toml` is the hand sizing of ht_comparator on SKY130 from step 1 (ht_comparator, section Hand sizing). It was the record until `haultrim size comparator` replaced it, and `tests/test_size.py` holds the sizer's predictions of it against its recorded simulations.

`offset_bench.toml` is the configuration that `tests/test_offset_bench.py` runs the offset bench with on copies of the schematic. Its `deck` variable lets a test run a changed copy of the benches, such as one whose probes run through the whole window.

`dac_bench.toml` is the configuration that `tests/test_dac_bench.py` runs the dac bench with on a broken copy of the SG13G2 schematic, whose operating points cannot be solved.

`dac_measured.json` holds figures of ht_dac from ngspice-45, which `tests/test_size_dac.py` holds the divider model against.

- `units` is the current sigma of one ladder unit of the earlier size (`unit`, four fingers of 4/0.5 um on SKY130 and 4/0.8 um on SG13G2), 100 copies of the unit in one deck with their own mismatch, gate at vss, bulk at vdd and their terminals held at the dac bench's potentials of the role at code -7 (tt, seed 21, the kit's mismatch as `signoff sim` sets it up), on the netlists that `make netlists` wrote at commit 7b8af71. The test puts that unit into the present record before it compares. The script that built the deck was a scratch copy and is not in the repository (doc/sizing.md, "Checks against ngspice").
- `buses` is v(xdut.obus) at codes -7, -1, +1 and +7 from the dac bench without mismatch at each corner, `signoff sim signoff/trim_KIT.toml dac --schematic --corner tt,ss,ff --samples 0`, on the netlists of the change that took the bias from Iref.
- `bias` is rin, vmar and vcas at code -1 and damp at codes -1 and +1 from operating points of the same decks, in a scratch copy that printed those nodes (doc/dac.md, Bias from Iref).
- `mismatch` is the sigma of dbus - obus at code -1 and the worst DNL of the 40 samples at each corner of `signoff run signoff/trim_KIT.toml` on that tree, the extracted cell on SKY130 and the schematic on SG13G2.

- `charge` is the time the mirror of the SKY130 record's size (two units of 8/8 um as diode, two as output) takes to reach 90 percent of its final gate voltage and of its output current after 2.5 uA steps into the diode, at tt. It comes from `mirror_charge.sp`, run as `ngspice -b` with the model lines that `signoff sim` writes at the top of a SKY130 deck at tt put before it; those lines are left out of the committed deck because they name the kit's files by their path on this machine. `tests/test_size_dac.py` holds the sizer's mirror charge time within a factor of 1.5 of the output figure.
- `zero` is the SKY130 cell of an earlier sized record, whose cg_dump was 8 fingers of 10/0.25 um, at ff, 50 ns before the step from -0 to -1 of the dac_settle bench (10.95 us): damp, obus and dbus of the extracted cell, from a scratch copy of the deck of `signoff run signoff/trim_sky130.toml` (`build/signoff/trim_sky130/spec/dac_settle/ff/run.sp`) that wrote those nodes, on an earlier tree of the change that made the records the sizer's. damp stands at vss and dbus 0.10 V above obus, the amplifier at its rail. The test puts that cg_dump into the present record, since damp at -0 in the model depends on cg_dump alone.
- A case with `"record": "sized"` was taken on the record that `haultrim size dac` wrote, from `signoff run signoff/trim_KIT.toml` on the tree of that change: the sized `buses` and `mismatch` cases on the extracted cell on SKY130 and on the schematic on SG13G2, taken again once the sizer sized the bus amplifier, and the SKY130 ones once more once it set the ladder unit for the loop's residual (the sigma of dbus - obus at code -1 over the 40 samples' run logs, with n - 1, and the worst dnl_lsb of the 40). A case without that key was taken on the hand record of its kit.
- `amplifier` is the sized bus amplifier of each kit at tt on the schematic, and the SKY130 one with the second stage that an earlier version of the sizer chose (the case's `amplifier` sizes, put into the record): aload, afirst, atail, vddf, damp and both buses at codes -1 and +1 from the operating point, and the phase margin and crossover of codes -1, -7, +1 and +7, from `amp_loop.sh`; the recovery from the rail and damp and afirst before the step, from `amp_recovery.sh`. Each script's first lines give how it is run on a folder of `signoff sim`; the runs were made on the tree of the change that sized the amplifier.
- `loop` is the phase margin of the default table's earlier amplifier (the case's `amplifier` sizes, put into the committed record) at tt on the schematic of both kits, from `amp_loop.sh` on the netlists of commit 969706a.

`sky130_hand_dac.toml` and `sg13g2_hand_dac.toml` are the hand sizings of ht_dac, the committed records until `haultrim size dac` wrote the present ones. The measured cases without a `record` key were taken on them, and the tests put them into the divider model when they compare.

`residual_bench.json` holds, for tt, ss and ff without mismatch on the extracted SKY130 ht_trim, the divider's 16 currents and the comparator's trip point from one run of the loop_residual bench, and the final word and error_lsb of the loop_edge bench at -6.05, -0.05, -0.01, 0.01, 0.05 and 6.05 steps, from `signoff sim signoff/cross_sky130.toml loop_residual --corner tt,ss,ff --samples 0` and `signoff sim signoff/cross_sky130.toml loop_edge --corner tt,ss,ff,ff_hot --samples 0` on the tree of the change that set the ladder unit and the feed for the residual, whose edge rows then held 6.05 steps. A short script read the run logs with `haultrim.spice.values` and wrote the file; it was not kept. `tests/test_residual.py` holds the loop model on each corner's transfer and trip point against the bench's words and errors.

`wide_step_transfer.txt` is a divider transfer written for `tests/test_loop.py`, not measured. It holds the current sunk from iout for each word (b3..b0, in uA), at ideal steps of 2.5 uA except that magnitudes 4 to 7 carry 1.25 uA more, so the step from magnitude 3 to 4 is 1.5 LSB on both signs.

`offset_before_levers.json` holds the figures of the offset bench at commit 8589e43, before its probes were stopped at the decision and before its later rising supply steps started from the step before. They come from `signoff sim signoff/trim_sky130.toml offset --schematic --corner ss --samples 2`, nominal and samples 1 and 2 of the sign-off draw, and `tests/test_offset_bench.py` holds the present bench within one search step of them.
