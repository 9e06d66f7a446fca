# Sign-off

| cell | compact | schematic | lvs-klayout | lvs-netgen | pex-magic | verilog-tt | verilog-ss | sim-tt | sim-ss | xor | drc-4x1 | drc-1x2 | drc-taps | drc | drc-1x8 | drc-8x1 | drc-any-neighbour | drc-column |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| any-row |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | PASS 157.4s |  |
| any-slice |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | PASS 157.4s | PASS 157.4s |
| om_and2_1 | PASS 0.2s | PASS 0.0s | PASS 4.3s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_buf_1 | PASS 0.1s | PASS 0.0s | PASS 4.2s | PASS 0.9s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.7s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_buf_2 | PASS 0.1s | PASS 0.0s | PASS 4.5s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.3s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_buf_4 | PASS 0.2s | PASS 0.0s | PASS 4.5s | PASS 0.5s | PASS 0.4s | PASS 0.2s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_fill_1 | PASS 0.0s | PASS 0.0s |  |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.1s | PASS 0.0s | PASS 157.4s | PASS 157.4s |  | PASS 157.4s |  |  |  |  |
| om_fill_2 | PASS 0.0s | PASS 0.0s |  |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s |  | PASS 157.4s |  |  |  |  |
| om_fill_4 | PASS 0.0s | PASS 0.0s |  |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.1s | PASS 0.0s | PASS 157.4s | PASS 157.4s |  | PASS 157.4s |  |  |  |  |
| om_fill_8 | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.2s | PASS 0.1s | PASS 0.0s | PASS 157.4s | PASS 157.4s |  | PASS 157.4s |  |  |  |  |
| om_inv_1 | PASS 0.0s | PASS 0.0s | PASS 4.7s | PASS 0.4s | PASS 0.4s | PASS 0.1s | PASS 0.1s | PASS 0.2s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_inv_2 | PASS 0.1s | PASS 0.0s | PASS 5.5s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_inv_4 | PASS 0.1s | PASS 0.0s | PASS 4.3s | PASS 0.5s | PASS 0.4s | PASS 0.3s | PASS 0.2s | PASS 0.3s | PASS 0.3s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_nand2_1 | PASS 0.1s | PASS 0.0s | PASS 4.4s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_nand2_2 | PASS 0.7s | PASS 0.0s | PASS 5.3s | PASS 0.5s | PASS 0.4s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_nor2_1 | PASS 0.1s | PASS 0.0s | PASS 4.3s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_nor2_2 | PASS 1.2s | PASS 0.0s | PASS 4.7s | PASS 0.5s | PASS 0.5s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_pchg | PASS 0.2s | PASS 0.0s | PASS 4.6s | PASS 0.4s | PASS 0.5s | PASS 0.3s | PASS 0.4s | PASS 0.3s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_tap | PASS 0.0s | PASS 0.0s |  |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s |  | PASS 157.4s |  |  |  |  |
| om_tiehi | PASS 0.0s | PASS 0.0s | PASS 4.1s | PASS 0.3s | PASS 0.4s | PASS 0.1s | PASS 0.2s | PASS 0.3s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| om_tielo | PASS 0.1s | PASS 0.0s | PASS 4.5s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.0s | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |  |  |  |
| rl_cascin | PASS 5.2s | PASS 0.0s |  |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_cdl | PASS 0.3s | PASS 0.0s | PASS 4.1s | PASS 0.4s | PASS 0.4s |  |  | PASS 0.2s | PASS 0.3s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_cdlcs | PASS 1.6s | PASS 0.0s | PASS 4.1s | PASS 0.4s | PASS 0.4s |  |  | PASS 0.5s | PASS 0.5s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_cdld | PASS 1.7s | PASS 0.0s | PASS 4.5s | PASS 0.4s | PASS 0.4s |  |  | PASS 0.2s | PASS 0.3s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_cdldr | PASS 1.0s | PASS 0.0s | PASS 3.9s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.4s | PASS 0.3s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_cdlsp | PASS 1.1s | PASS 0.0s | PASS 4.5s | PASS 0.4s | PASS 0.3s |  |  | PASS 0.3s | PASS 0.3s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_cdlu | PASS 0.9s | PASS 0.0s | PASS 3.8s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_clkin | PASS 0.0s | PASS 0.0s |  |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_fill | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_fille | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.1s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_inswitch | PASS 0.1s | PASS 0.0s | PASS 4.0s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_inswitch2 | PASS 0.2s | PASS 0.0s | PASS 5.0s | PASS 0.4s | PASS 0.4s |  |  | PASS 0.5s | PASS 0.6s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_inswitchn | PASS 0.4s | PASS 0.0s | PASS 4.9s | PASS 0.5s | PASS 0.3s |  |  | PASS 0.3s | PASS 0.3s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_inswitchn2 | PASS 0.5s | PASS 0.0s | PASS 3.2s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.5s | PASS 0.5s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_lnka | PASS 0.1s | PASS 0.0s | PASS 3.1s | PASS 0.4s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_lnkfill | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.1s | PASS 0.1s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_lnkga | PASS 0.8s | PASS 0.0s | PASS 3.1s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.3s | PASS 0.3s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_lnkgo | PASS 1.4s | PASS 0.0s | PASS 3.2s | PASS 0.4s | PASS 0.3s |  |  | PASS 0.3s | PASS 0.3s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_lnko | PASS 0.1s | PASS 0.0s | PASS 3.1s | PASS 0.4s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_lnkout | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.1s | PASS 0.1s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_lnkw | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.1s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_pass | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.1s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_pwr | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.1s | PASS 0.1s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_sep | PASS 0.0s | PASS 0.0s |  |  | PASS 0.3s |  |  | PASS 0.1s | PASS 0.1s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_switch | PASS 0.0s | PASS 0.0s | PASS 3.0s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_switch_2 | PASS 0.1s | PASS 0.0s | PASS 3.3s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_switch_4 | PASS 0.2s | PASS 0.0s | PASS 3.3s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_term | PASS 0.0s | PASS 0.0s | PASS 3.3s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_term_w | PASS 0.0s | PASS 0.0s | PASS 3.4s | PASS 0.4s | PASS 0.3s |  |  | PASS 0.2s | PASS 0.2s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |
| rl_wtac | PASS 1.9s | PASS 0.0s | PASS 3.2s | PASS 0.3s | PASS 0.3s |  |  | PASS 0.4s | PASS 0.4s | PASS 0.0s |  |  |  | PASS 157.4s | PASS 157.4s | PASS 157.4s |  |  |

540 passed, 0 failed
