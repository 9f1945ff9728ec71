# The amplifier's version 2: every no-bias candidate tried (issue 49)

Written by `tclsh analysis/nsrsa2_candidates.tcl` (do not edit; `-report` rewrites it from the results
without running). The ideal-source and bias candidates are written up separately.

What was run, for each candidate:
- **netlist**: `cells/nsrsa/nsrsa.spice` with the edits of the table below (`build/cand/NAME.spice`, subckt `nsrsa_NAME`), its
  wiring estimated from today's extraction by `flow/wire_est.tcl` (every C line of `build/nsrsa/nsrsa_pex.spice` between the same nets;
  `build/cand/NAME_est.spice`, subckt `nsrsa`): the candidate's schematic with today's extracted wiring, among the
  other cells extracted (`build/bitcell/bitcell_pex.spice`, `build/bitcell8t/bitcell8t_pex.spice`, `build/precharge/precharge_pex.spice`, `build/rblpre/rblpre_pex.spice`, `build/wdrv/wdrv_pex.spice`, `build/latchsa/latchsa_pex.spice`), as the Makefile's
  v2 stage runs cells/nsrsa2 (its estimate replaced by the candidate's);
- **benches** (`flow/bench.tcl`, the arguments of the v2 rules, `-tag cand_NAME`, `-out build/cand/results/NAME/`):
  `column_threshold` at tt, ss, ff, fs, sf, ss_cold, ff_hot (BL floating on the extracted bitline load
  `build/results_post/bitcell_blcap_<corner>.txt`: cbl, clk, icell; thr_r: read after a read of 0, thr_w: after a
  full-swing write; t_wl_qb_ps: WL to QB with QB unloaded), `column_bounce` at ss (nominal; the tile's supply
  bounce from `build/array16/rails_ss.txt`, t_wl_qb_ps: WL to QB at the farthest cell, QB loaded, as used),
  `nsrsa_power` at ff_hot, ss_cold (p_reset_uw).

n2's 41 device lines are those of `cells/nsrsa2/nsrsa2.spice` (subckt nsrsa2), the order aside.

## The candidates

Thresholds in mV as read / write (thr_r_mv / thr_w_mv); spread: max - min of all 14; t_wl_qb in ps; reset power
in uW. "failed": the run gave no result; "undef": no flip inside the search range; "stale": an input changed since.

| name | change | tt r/w | ss r/w | ff r/w | fs r/w | sf r/w | ss_cold r/w | ff_hot r/w | spread | t_wl_qb ss / ss_cold (QB unloaded) | bounce t_wl_qb ss (as used) | p_reset ff_hot / ss_cold | notes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| v1 | today's nsrsa, unchanged | 88.1/88.1 | 106.2/105.7 | 76.4/76.4 | 87.9/87.9 | 88.5/88.5 | 122.4/120.5 | 80.9/80.9 | 46.0 | 1376 / 1494 | 1885 | 36.71 / 2.06 |  |
| c1 | clamp nMOS VDD-X, gate Y, 0.15/0.35 um | 75.1/75.1 | 107.7/107.5 | 68.0/68.0 | 73.5/73.2 | 77.5/77.5 | 123.5/121.6 | 73.5/73.5 | 55.5 | 1385 / 1502 | 1867 | 36.71 / 2.06 |  |
| o4 | output NOR: M5, M6 W 1.5 um, M8 W 1.0 um, M9 W 0.4 um | 86.6/86.6 | 88.9/88.4 | 76.1/76.1 | 86.4/86.4 | 87.2/87.2 | 104.3/-1.3 | 79.8/79.8 | 105.6 | 1157 / 1500 | 1501 | 36.73 / 2.06 | ss_cold: flips with no BL discharge |
| o8 | output NOR: M5, M6 W 1.5 um, M8 W 2.0 um, M9 W 0.4 um | 91.2/91.2 | 96.0/95.5 | 79.5/79.5 | 90.4/90.4 | 92.0/92.0 | 110.8/105.3 | 84.8/84.8 | 31.3 | 1226 / 1372 | 1547 | 36.73 / 2.06 |  |
| p1 | o8 + inverter 1 (M1, M2) L 0.3 um | 92.7/92.7 | 98.3/97.2 | 80.7/80.7 | 91.7/91.7 | 93.5/93.5 | 111.6/106.0 | 86.3/86.3 | 30.9 | 1255 / 1383 | 1575 | 34.43 / 2.22 |  |
| p2 | o8 + inverter 2 (M3, M4) L 0.35 um | 93.6/93.6 | 96.1/95.6 | 81.9/81.9 | 92.5/92.5 | 94.5/94.5 | 112.1/107.3 | 88.2/88.2 | 30.2 | 1239 / 1403 | 1573 | 33.84 / 2.18 |  |
| p3 | o8 + MR1 W 1.0 um | 100.3/100.3 | 105.3/105.0 | 87.8/87.8 | 99.1/99.1 | 101.3/101.3 | 117.8/109.4 | 94.2/94.2 | 30.0 | 1277 / 1409 | 1603 | 36.73 / 2.06 |  |
| p4 | o8 + MD1, MD2 L 0.5 um | 92.3/92.3 | 111.5/111.3 | 79.5/79.5 | 91.3/91.3 | 93.2/93.2 | 118.0/115.5 | 83.9/83.9 | 38.5 | 1339 / 1389 | 1621 | 36.73 / 2.06 |  |
| p5 | p2 + inverter 1 (M1, M2) L 0.3 um | 94.9/94.9 | 98.6/97.9 | 83.3/83.3 | 94.1/94.1 | 96.0/96.0 | 113.1/107.8 | 90.0/90.0 | 29.8 | 1268 / 1414 | 1598 | 31.53 / 2.33 |  |
| c19 | p2 + C1 19 units | 86.9/86.9 | 90.4/89.5 | 76.3/76.3 | 86.5/86.5 | 87.8/87.8 | 104.7/100.9 | 82.4/82.4 | 28.4 | 1213 / 1373 | 1540 | 33.84 / 2.18 |  |
| md08 | p2 + MD1, MD2 L 0.8 um | 94.4/94.4 | 106.0/105.5 | 81.9/81.9 | 93.4/93.4 | 95.2/95.2 | 116.0/111.8 | 88.2/88.2 | 34.1 | 1297 / 1407 | 1606 | 33.84 / 2.18 |  |
| q1 | v1's output NOR driving QB through two inverters (0.3/0.6, 0.9/1.8 um) + M3, M4 L 0.35 um | 94.0/94.0 | 120.1/119.6 | 79.1/79.1 | 92.9/92.9 | 94.6/94.6 | 144.8/140.2 | 85.0/85.0 | 65.7 | 1563 / 1705 | 1823 | 33.86 / 2.18 |  |
| q2 | q1 + M1, M2 L 0.3 um | 95.7/95.7 | 124.3/123.7 | 80.4/80.4 | 94.9/94.9 | 96.5/96.5 | 145.9/140.9 | 87.0/87.0 | 65.5 | 1586 / 1711 | 1847 | 31.55 / 2.33 |  |
| q3 | q2 + C1 19 units | 89.4/89.4 | 115.4/114.7 | 74.8/74.8 | 88.6/88.6 | 90.0/90.0 | 134.3/132.2 | 81.3/81.3 | 59.5 | 1557 / 1679 | 1813 | 31.55 / 2.33 |  |
| a1 | c19 + M8 W 3.0 um + MD1, MD2 W 0.3 um | 92.9/92.9 | 111.9/111.5 | 79.5/79.5 | 91.5/91.5 | 94.2/94.2 | 120.9/117.5 | 87.1/87.1 | 41.4 | 1356 / 1434 | 1637 | 33.84 / 2.18 |  |
| a2 | c19 + M8 W 3.0 um + MD1, MD2 L 0.9 um + M1, M2 L 0.3 um | 92.6/92.6 | 104.9/104.3 | 80.8/80.8 | 91.6/91.6 | 93.6/93.6 | 112.9/109.6 | 88.7/88.7 | 32.1 | 1327 / 1420 | 1626 | 31.54 / 2.33 |  |
| a3 | c19 + M8 W 3.0 um + M9 W 0.3 um + M1, M2 L 0.3 um | 92.2/92.2 | 101.1/100.4 | 80.8/80.8 | 91.2/91.2 | 93.2/93.2 | 112.0/107.3 | 88.5/88.5 | 31.2 | 1307 / 1418 | 1615 | 31.53 / 2.33 |  |
| r1 | p2 + M8 W 3.0 um + MD1, MD2 L 0.92 um | 97.4/97.4 | 108.4/107.9 | 85.4/85.4 | 96.1/96.1 | 99.2/99.2 | 121.1/115.8 | 93.4/93.4 | 35.7 | 1321 / 1439 | 1631 | 33.84 / 2.18 |  |
| r2 | r1 + M1, M2 L 0.3 um | 99.1/99.1 | 111.5/110.0 | 86.7/86.7 | 98.5/98.5 | 100.8/100.8 | 122.0/116.6 | 95.5/95.5 | 35.3 | 1350 / 1452 | 1659 | 31.53 / 2.33 |  |
| r3 | r2 + C1 19 units | 92.6/92.6 | 104.1/103.4 | 80.8/80.8 | 91.6/91.6 | 93.4/93.4 | 112.7/109.4 | 88.7/88.7 | 31.9 | 1322 / 1419 | 1624 | 31.53 / 2.33 |  |
| t1 | r1 + C1 19 units | 91.1/91.1 | 101.8/101.1 | 79.5/79.5 | 89.8/89.8 | 91.9/91.9 | 112.2/109.1 | 86.9/86.9 | 32.7 | 1293 / 1408 | 1600 | 33.84 / 2.18 |  |
| t3 | r1 + C1 20 units | 87.8/87.8 | 98.6/98.0 | 77.0/77.0 | 87.1/87.1 | 89.2/89.2 | 109.6/106.1 | 84.3/84.3 | 32.6 | 1281 / 1395 | 1582 | 33.84 / 2.18 |  |
| n2 | r2 + C1 20 units (cells/nsrsa2) | 89.7/89.7 | 101.6/100.9 | 78.4/78.4 | 88.7/88.7 | 90.7/90.7 | 109.9/106.0 | 85.8/85.8 | 31.5 | 1311 / 1406 | 1607 | 31.53 / 2.33 |  |

## The result files and the md5 of their inputs

Every input below has one md5 in all the results' "# input" lines (flow/bench.tcl) and the estimates' (flow/wire_est.tcl);
each result or estimate reads those of them it names:

- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` 9382626d691b6a1d5e1dfd40f074cb0c
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib` 65f343e417bf99a047d272402147ff65
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib` 4b1fdc76e51528b7285aadea5fdb4b0a
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/capacitors_stat.lib` 2363b774ba50349ade3929321b6df52f
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib` ce9f7eb4f06105dac042d584d8a45c5c
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib` 326e3b79f06998fb889ec6e790e2d1ba
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib` 7084213875caeb3e9a9efa2fea6a985d
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib` 9727dacc2c1d3b5ac142c55d1a4fb853
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib` 05393f4fc92140e000495ef95e8f6b84
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib` d19056e15baec6be2f0a74f83f514a10
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_stat.lib` f17357d9763ca442e83cd5846b10521f
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi` 8cb37f413f993c7ab139043420d83ac1
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi` a5b81b8aa2e69307c1bac59c1f5b9ec9
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi` 4cfc039338921de36057c58c0492a70e
- `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi` 1e82ff22a0a5b77892a19fbb43444db9
- `benches/column_bounce.cir` 5382b756e0d96bd927c951cd52362ce0
- `benches/column_threshold.cir` b7527c986e581f119a2c41f3fe791be0
- `benches/nsrsa_power.cir` b8b1b8b1bf86e681a77ae9bb9324a996
- `build/array16/rails_ss.txt` 687ff74afb416ebc24fe2bd7ba32bada
- `build/bitcell/bitcell_pex.spice` 1aacd20b8c69dfff1c5aa8cc65d55fa5
- `build/bitcell8t/bitcell8t_pex.spice` 4d1c601023a17b9f062d33cc72a61118
- `build/latchsa/latchsa_pex.spice` c9394e7c860a0d431a1f2dc0f1cb97b5
- `build/nsrsa/nsrsa_pex.spice` 58a7989c53b7b52f16daa5bb20dfccb0
- `build/precharge/precharge_pex.spice` 0d3cbe4f13d44676374b725d9005fa18
- `build/rblpre/rblpre_pex.spice` b7a2747e4be7cb1fbc41b778a620bb72
- `build/results_post/bitcell_blcap_ff.txt` 885099a7976eb1c2b1c262cea090e01e
- `build/results_post/bitcell_blcap_ff_hot.txt` f5fb38291f36069c6c683a8ce5e54520
- `build/results_post/bitcell_blcap_fs.txt` 376323f05fa70dedcf90545342454eda
- `build/results_post/bitcell_blcap_sf.txt` 61f388a183aaa06538563efde00c3ae9
- `build/results_post/bitcell_blcap_ss.txt` 81464932eebc1a2075f2969a7b1315e2
- `build/results_post/bitcell_blcap_ss_cold.txt` fcb0c79caaa98de2b1a9ebbab209f6ea
- `build/results_post/bitcell_blcap_tt.txt` 0aebacbfb9665016b038848e5febacdb
- `build/wdrv/wdrv_pex.spice` 2470279458926182352e296ddf50d318
- `flow/bench.tcl` 5756354c9b9ac9bd817e7190b962ac30
- `flow/common.tcl` 5727eadcb9f5445c55315c9c5af8b972
- `flow/netlist_lib.tcl` a8996a057ccf0b83993b19c59084bfd1
- `flow/ngspice.tcl` d131deb3879c93e6ed49a39d4ac1c3d1
- `flow/wire_est.tcl` 68d3283b544fbe483c16a1d84a80b686

Each candidate's netlist and estimate (the md5 the estimate's "# input" line gives the netlist, and the estimate's own),
then each result file: its status, the md5 of the estimate it ran (its "# input" line), and any input it names with
an md5 other than the list's above.

| candidate | netlist | netlist md5 (in the estimate) | estimate | estimate md5 |
|---|---|---|---|---|
| v1 | `build/cand/v1.spice` | dba934d6d872cbacc74015a9ecbc95a0 | `build/cand/v1_est.spice` | 2846323b22433162420a43ccc217d1ad |
| c1 | `build/cand/c1.spice` | 1f4733aade3afbc257c1d5aeb8f763d2 | `build/cand/c1_est.spice` | 57bf344e024daa5aa7098fd047021184 |
| o4 | `build/cand/o4.spice` | dfeb6b371098c3bfdbb2c14dfb47f35e | `build/cand/o4_est.spice` | ca1446f78614502906c70d28d01d5bdb |
| o8 | `build/cand/o8.spice` | ca487f7a2e72e933065efb1fb4ab2ebb | `build/cand/o8_est.spice` | 4f6f7cdca666ac102cab6bd930ec1e8b |
| p1 | `build/cand/p1.spice` | 8a571a94de348e2caa7bdbcc0a13798d | `build/cand/p1_est.spice` | 1d60d644f13d1ff245b5138130289fff |
| p2 | `build/cand/p2.spice` | b5ab192d02833155f130c9ba71c7a04c | `build/cand/p2_est.spice` | c43496b8b0bdf92d5989abdd6e765305 |
| p3 | `build/cand/p3.spice` | 0188783e4be6d2bb0f70667ac8b9bde0 | `build/cand/p3_est.spice` | d4f02a52f73848de37e2c47054a3f5f2 |
| p4 | `build/cand/p4.spice` | 0ff70e0e3e2312dd15af9eb0f1c173d3 | `build/cand/p4_est.spice` | 9af5f3dc3b946fd20a827131cbb04f66 |
| p5 | `build/cand/p5.spice` | aacf09ac077e3d590af88c60c4aeb394 | `build/cand/p5_est.spice` | d51f36925f059e5c2a5eb4f549758f0d |
| c19 | `build/cand/c19.spice` | f830ce14a7c954c6a316bc43f3ce627e | `build/cand/c19_est.spice` | 093181363c76fc923d7b0b880a126c25 |
| md08 | `build/cand/md08.spice` | b1793acd03feb2788e882acc0ee20b82 | `build/cand/md08_est.spice` | 1d1426744cb6d05f4d7c1b8024b97fba |
| q1 | `build/cand/q1.spice` | 4e00aed661bbbfdb0c4c0c2d2572613b | `build/cand/q1_est.spice` | 67b6f096d7e37c87291edb1fe7beff10 |
| q2 | `build/cand/q2.spice` | 3bc1419bb4cb86bf64a766af11d839b8 | `build/cand/q2_est.spice` | c2b4c8e5f63324d1add8dfc09ed42f98 |
| q3 | `build/cand/q3.spice` | 16b0963a58c7934795708c8fe1caec5c | `build/cand/q3_est.spice` | 8dcc564a532a60b811adb2ca25fcbc68 |
| a1 | `build/cand/a1.spice` | 601ad9212fed6be99e777890c2fc2522 | `build/cand/a1_est.spice` | be989b81a96fa1d506f18c795c4abee8 |
| a2 | `build/cand/a2.spice` | d7aff20489f69dea99e0030b225dc9b2 | `build/cand/a2_est.spice` | 02361755a7b0f6ded8c3f977f60de093 |
| a3 | `build/cand/a3.spice` | 5818beb1f0a7a400e1884ae5446bc650 | `build/cand/a3_est.spice` | aa4362458692acabd734d82292b9437b |
| r1 | `build/cand/r1.spice` | d28a65cd31414c104a763d70ae39692e | `build/cand/r1_est.spice` | 121d5c2d570d8a2673d0ac22e725bfd9 |
| r2 | `build/cand/r2.spice` | 831ec7b96638a46562388802b26b7b4e | `build/cand/r2_est.spice` | 69671e2de0c77e68963fc18e9b53d48e |
| r3 | `build/cand/r3.spice` | 87c5594182b1a01a6ea09ecae54cb4a5 | `build/cand/r3_est.spice` | 3686aa110bb671e815f03ec205040a62 |
| t1 | `build/cand/t1.spice` | 70fdb76c1b99bc1ea24a2dd1d337cbb8 | `build/cand/t1_est.spice` | f2f7bdff6b66d00ef942743684508606 |
| t3 | `build/cand/t3.spice` | d7589c1f6afbeef63e440d54a4059c3c | `build/cand/t3_est.spice` | 6691100ed652d9bb09781f127479f036 |
| n2 | `build/cand/n2.spice` | 6e0daf7520a0f3741b6694a3e82de996 | `build/cand/n2_est.spice` | 351a2126224d34a13e97d3b01fc865a5 |

| result | status | estimate md5 | other inputs |
|---|---|---|---|
| `build/cand/results/v1/column_threshold_tt.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/column_threshold_ss.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/column_threshold_ff.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/column_threshold_fs.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/column_threshold_sf.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/column_threshold_ss_cold.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/column_threshold_ff_hot.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/column_bounce_ss.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/nsrsa_power_ff_hot.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/v1/nsrsa_power_ss_cold.txt` | ok | 2846323b22433162420a43ccc217d1ad |  |
| `build/cand/results/c1/column_threshold_tt.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/column_threshold_ss.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/column_threshold_ff.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/column_threshold_fs.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/column_threshold_sf.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/column_threshold_ss_cold.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/column_threshold_ff_hot.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/column_bounce_ss.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/nsrsa_power_ff_hot.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/c1/nsrsa_power_ss_cold.txt` | ok | 57bf344e024daa5aa7098fd047021184 |  |
| `build/cand/results/o4/column_threshold_tt.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/column_threshold_ss.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/column_threshold_ff.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/column_threshold_fs.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/column_threshold_sf.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/column_threshold_ss_cold.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/column_threshold_ff_hot.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/column_bounce_ss.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/nsrsa_power_ff_hot.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o4/nsrsa_power_ss_cold.txt` | ok | ca1446f78614502906c70d28d01d5bdb |  |
| `build/cand/results/o8/column_threshold_tt.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/column_threshold_ss.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/column_threshold_ff.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/column_threshold_fs.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/column_threshold_sf.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/column_threshold_ss_cold.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/column_threshold_ff_hot.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/column_bounce_ss.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/nsrsa_power_ff_hot.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/o8/nsrsa_power_ss_cold.txt` | ok | 4f6f7cdca666ac102cab6bd930ec1e8b |  |
| `build/cand/results/p1/column_threshold_tt.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/column_threshold_ss.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/column_threshold_ff.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/column_threshold_fs.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/column_threshold_sf.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/column_threshold_ss_cold.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/column_threshold_ff_hot.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/column_bounce_ss.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/nsrsa_power_ff_hot.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p1/nsrsa_power_ss_cold.txt` | ok | 1d60d644f13d1ff245b5138130289fff |  |
| `build/cand/results/p2/column_threshold_tt.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/column_threshold_ss.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/column_threshold_ff.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/column_threshold_fs.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/column_threshold_sf.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/column_threshold_ss_cold.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/column_threshold_ff_hot.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/column_bounce_ss.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/nsrsa_power_ff_hot.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p2/nsrsa_power_ss_cold.txt` | ok | c43496b8b0bdf92d5989abdd6e765305 |  |
| `build/cand/results/p3/column_threshold_tt.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/column_threshold_ss.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/column_threshold_ff.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/column_threshold_fs.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/column_threshold_sf.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/column_threshold_ss_cold.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/column_threshold_ff_hot.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/column_bounce_ss.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/nsrsa_power_ff_hot.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p3/nsrsa_power_ss_cold.txt` | ok | d4f02a52f73848de37e2c47054a3f5f2 |  |
| `build/cand/results/p4/column_threshold_tt.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/column_threshold_ss.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/column_threshold_ff.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/column_threshold_fs.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/column_threshold_sf.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/column_threshold_ss_cold.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/column_threshold_ff_hot.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/column_bounce_ss.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/nsrsa_power_ff_hot.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p4/nsrsa_power_ss_cold.txt` | ok | 9af5f3dc3b946fd20a827131cbb04f66 |  |
| `build/cand/results/p5/column_threshold_tt.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/column_threshold_ss.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/column_threshold_ff.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/column_threshold_fs.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/column_threshold_sf.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/column_threshold_ss_cold.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/column_threshold_ff_hot.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/column_bounce_ss.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/nsrsa_power_ff_hot.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/p5/nsrsa_power_ss_cold.txt` | ok | d51f36925f059e5c2a5eb4f549758f0d |  |
| `build/cand/results/c19/column_threshold_tt.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/column_threshold_ss.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/column_threshold_ff.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/column_threshold_fs.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/column_threshold_sf.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/column_threshold_ss_cold.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/column_threshold_ff_hot.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/column_bounce_ss.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/nsrsa_power_ff_hot.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/c19/nsrsa_power_ss_cold.txt` | ok | 093181363c76fc923d7b0b880a126c25 |  |
| `build/cand/results/md08/column_threshold_tt.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/column_threshold_ss.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/column_threshold_ff.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/column_threshold_fs.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/column_threshold_sf.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/column_threshold_ss_cold.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/column_threshold_ff_hot.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/column_bounce_ss.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/nsrsa_power_ff_hot.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/md08/nsrsa_power_ss_cold.txt` | ok | 1d1426744cb6d05f4d7c1b8024b97fba |  |
| `build/cand/results/q1/column_threshold_tt.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/column_threshold_ss.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/column_threshold_ff.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/column_threshold_fs.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/column_threshold_sf.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/column_threshold_ss_cold.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/column_threshold_ff_hot.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/column_bounce_ss.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/nsrsa_power_ff_hot.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q1/nsrsa_power_ss_cold.txt` | ok | 67b6f096d7e37c87291edb1fe7beff10 |  |
| `build/cand/results/q2/column_threshold_tt.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/column_threshold_ss.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/column_threshold_ff.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/column_threshold_fs.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/column_threshold_sf.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/column_threshold_ss_cold.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/column_threshold_ff_hot.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/column_bounce_ss.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/nsrsa_power_ff_hot.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q2/nsrsa_power_ss_cold.txt` | ok | c2b4c8e5f63324d1add8dfc09ed42f98 |  |
| `build/cand/results/q3/column_threshold_tt.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/column_threshold_ss.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/column_threshold_ff.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/column_threshold_fs.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/column_threshold_sf.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/column_threshold_ss_cold.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/column_threshold_ff_hot.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/column_bounce_ss.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/nsrsa_power_ff_hot.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/q3/nsrsa_power_ss_cold.txt` | ok | 8dcc564a532a60b811adb2ca25fcbc68 |  |
| `build/cand/results/a1/column_threshold_tt.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/column_threshold_ss.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/column_threshold_ff.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/column_threshold_fs.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/column_threshold_sf.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/column_threshold_ss_cold.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/column_threshold_ff_hot.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/column_bounce_ss.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/nsrsa_power_ff_hot.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a1/nsrsa_power_ss_cold.txt` | ok | be989b81a96fa1d506f18c795c4abee8 |  |
| `build/cand/results/a2/column_threshold_tt.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/column_threshold_ss.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/column_threshold_ff.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/column_threshold_fs.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/column_threshold_sf.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/column_threshold_ss_cold.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/column_threshold_ff_hot.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/column_bounce_ss.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/nsrsa_power_ff_hot.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a2/nsrsa_power_ss_cold.txt` | ok | 02361755a7b0f6ded8c3f977f60de093 |  |
| `build/cand/results/a3/column_threshold_tt.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/column_threshold_ss.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/column_threshold_ff.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/column_threshold_fs.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/column_threshold_sf.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/column_threshold_ss_cold.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/column_threshold_ff_hot.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/column_bounce_ss.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/nsrsa_power_ff_hot.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/a3/nsrsa_power_ss_cold.txt` | ok | aa4362458692acabd734d82292b9437b |  |
| `build/cand/results/r1/column_threshold_tt.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/column_threshold_ss.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/column_threshold_ff.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/column_threshold_fs.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/column_threshold_sf.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/column_threshold_ss_cold.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/column_threshold_ff_hot.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/column_bounce_ss.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/nsrsa_power_ff_hot.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r1/nsrsa_power_ss_cold.txt` | ok | 121d5c2d570d8a2673d0ac22e725bfd9 |  |
| `build/cand/results/r2/column_threshold_tt.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/column_threshold_ss.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/column_threshold_ff.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/column_threshold_fs.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/column_threshold_sf.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/column_threshold_ss_cold.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/column_threshold_ff_hot.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/column_bounce_ss.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/nsrsa_power_ff_hot.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r2/nsrsa_power_ss_cold.txt` | ok | 69671e2de0c77e68963fc18e9b53d48e |  |
| `build/cand/results/r3/column_threshold_tt.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/column_threshold_ss.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/column_threshold_ff.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/column_threshold_fs.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/column_threshold_sf.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/column_threshold_ss_cold.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/column_threshold_ff_hot.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/column_bounce_ss.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/nsrsa_power_ff_hot.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/r3/nsrsa_power_ss_cold.txt` | ok | 3686aa110bb671e815f03ec205040a62 |  |
| `build/cand/results/t1/column_threshold_tt.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/column_threshold_ss.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/column_threshold_ff.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/column_threshold_fs.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/column_threshold_sf.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/column_threshold_ss_cold.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/column_threshold_ff_hot.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/column_bounce_ss.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/nsrsa_power_ff_hot.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t1/nsrsa_power_ss_cold.txt` | ok | f2f7bdff6b66d00ef942743684508606 |  |
| `build/cand/results/t3/column_threshold_tt.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/column_threshold_ss.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/column_threshold_ff.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/column_threshold_fs.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/column_threshold_sf.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/column_threshold_ss_cold.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/column_threshold_ff_hot.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/column_bounce_ss.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/nsrsa_power_ff_hot.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/t3/nsrsa_power_ss_cold.txt` | ok | 6691100ed652d9bb09781f127479f036 |  |
| `build/cand/results/n2/column_threshold_tt.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/column_threshold_ss.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/column_threshold_ff.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/column_threshold_fs.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/column_threshold_sf.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/column_threshold_ss_cold.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/column_threshold_ff_hot.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/column_bounce_ss.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/nsrsa_power_ff_hot.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
| `build/cand/results/n2/nsrsa_power_ss_cold.txt` | ok | 351a2126224d34a13e97d3b01fc865a5 |  |
