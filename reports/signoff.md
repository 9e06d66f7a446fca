# Sign-off

| cell | compact | schematic | xor | lvs-netgen | pex-magic | verilog-tt | verilog-ss | sim-tt | sim-ss | lvs-klayout | drc-4x1 | drc-1x2 | drc-taps | drc | drc-1x8 | drc-8x1 | drc-any-neighbour | drc-column |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| any-row |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | FAIL 185.7s |  |
| any-slice |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | FAIL 185.7s | FAIL 185.7s |
| om_and2_1 | PASS 0.3s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.4s | PASS 0.3s | PASS 0.4s | PASS 4.8s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_buf_1 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.6s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.3s | PASS 0.3s | PASS 4.5s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_buf_2 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.3s | PASS 0.4s | PASS 4.9s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_buf_4 | PASS 0.3s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.4s | PASS 0.3s | PASS 4.6s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_fill_1 | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.3s | PASS 0.2s |  | FAIL 185.7s | FAIL 185.7s |  | FAIL 185.7s |  |  |  |  |
| om_fill_2 | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.5s |  |  | PASS 0.2s | PASS 0.3s |  | FAIL 185.7s | FAIL 185.7s |  | FAIL 185.7s |  |  |  |  |
| om_fill_4 | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  | FAIL 185.7s | FAIL 185.7s |  | FAIL 185.7s |  |  |  |  |
| om_fill_8 | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  | FAIL 185.7s | FAIL 185.7s |  | FAIL 185.7s |  |  |  |  |
| om_inv_1 | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.3s | PASS 5.4s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_inv_2 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 5.5s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_inv_4 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 6.4s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_nand2_1 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.5s | PASS 0.4s | PASS 0.5s | PASS 0.3s | PASS 0.3s | PASS 6.6s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_nand2_2 | PASS 0.7s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.5s | PASS 0.8s | PASS 0.6s | PASS 0.5s | PASS 6.9s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_nor2_1 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.7s | PASS 0.7s | PASS 0.7s | PASS 0.5s | PASS 0.3s | PASS 0.3s | PASS 6.7s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_nor2_2 | PASS 0.9s | PASS 0.0s | PASS 0.0s | PASS 0.8s | PASS 0.5s | PASS 0.5s | PASS 0.4s | PASS 0.5s | PASS 0.4s | PASS 6.0s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_pchg | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.4s | PASS 5.6s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_tap | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.3s | PASS 0.2s |  | FAIL 185.7s | FAIL 185.7s |  | FAIL 185.7s |  |  |  |  |
| om_tiehi | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.6s | PASS 0.2s | PASS 0.2s | PASS 0.3s | PASS 0.5s | PASS 6.4s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| om_tielo | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.3s | PASS 0.3s | PASS 6.7s | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |  |  |  |
| rl_cascin | PASS 3.6s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.3s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_cdl | PASS 0.2s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.5s |  |  | PASS 0.3s | PASS 0.6s | PASS 6.4s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_cdld | PASS 1.2s | PASS 0.0s | PASS 0.0s | PASS 0.7s | PASS 1.0s |  |  | PASS 0.4s | PASS 0.4s | PASS 6.6s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_cdlu | PASS 0.9s | PASS 0.0s | PASS 0.0s | PASS 1.1s | PASS 0.6s |  |  | PASS 0.5s | PASS 0.3s | PASS 6.5s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_clkin | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.5s |  |  | PASS 0.2s | PASS 0.3s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_fill | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.3s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_fille | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_inswitch | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.5s |  |  | PASS 0.3s | PASS 0.3s | PASS 5.8s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_inswitch2 | PASS 0.2s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.5s |  |  | PASS 0.7s | PASS 0.6s | PASS 5.8s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_inswitchn | PASS 0.3s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.6s |  |  | PASS 0.4s | PASS 0.4s | PASS 6.1s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_inswitchn2 | PASS 0.4s | PASS 0.0s | PASS 0.0s | PASS 0.6s | PASS 0.5s |  |  | PASS 0.8s | PASS 0.9s | PASS 6.0s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_lnka | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.6s | PASS 0.5s |  |  | PASS 0.3s | PASS 0.3s | PASS 6.0s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_lnkfill | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.5s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_lnkga | PASS 0.7s | PASS 0.0s | PASS 0.0s | PASS 0.6s | PASS 0.5s |  |  | PASS 0.5s | PASS 0.5s | PASS 5.7s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_lnkgo | PASS 1.5s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.5s |  |  | PASS 0.5s | PASS 0.6s | PASS 5.6s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_lnko | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.6s | PASS 0.5s |  |  | PASS 0.3s | PASS 0.3s | PASS 5.5s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_lnkout | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.5s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_lnkw | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.5s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_pass | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.6s |  |  | PASS 0.3s | PASS 0.3s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_pwr | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.5s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_sep | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.5s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_switch | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.5s |  |  | PASS 0.3s | PASS 0.2s | PASS 4.8s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_term | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.5s |  |  | PASS 0.3s | PASS 0.2s | PASS 4.9s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |
| rl_wtac | PASS 2.9s | PASS 0.0s | PASS 0.0s | PASS 0.6s | PASS 0.5s |  |  | PASS 0.5s | PASS 0.5s | PASS 5.1s |  |  |  | FAIL 185.7s | FAIL 185.7s | FAIL 185.7s |  |  |

342 passed, 132 failed
