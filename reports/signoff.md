# Sign-off

| cell | compact | schematic | xor | lvs-netgen | pex-magic | verilog-tt | verilog-ss | sim-tt | sim-ss | lvs-klayout | drc-4x1 | drc-1x2 | drc-taps | drc | drc-1x8 | drc-8x1 | drc-any-neighbour | drc-column |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| any-row |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | PASS 175.0s |  |
| any-slice |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | PASS 175.0s | PASS 175.0s |
| om_and2_1 | PASS 0.3s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 4.5s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_buf_1 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.3s | PASS 0.3s | PASS 4.5s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_buf_2 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 4.6s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_buf_4 | PASS 0.3s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.4s | PASS 4.6s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_fill_1 | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  | PASS 175.0s | PASS 175.0s |  | PASS 175.0s |  |  |  |  |
| om_fill_2 | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  | PASS 175.0s | PASS 175.0s |  | PASS 175.0s |  |  |  |  |
| om_fill_4 | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  | PASS 175.0s | PASS 175.0s |  | PASS 175.0s |  |  |  |  |
| om_fill_8 | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  | PASS 175.0s | PASS 175.0s |  | PASS 175.0s |  |  |  |  |
| om_inv_1 | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.3s | PASS 0.2s | PASS 4.8s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_inv_2 | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.5s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 4.8s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_inv_4 | PASS 0.2s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.5s | PASS 4.8s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_nand2_1 | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 4.8s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_nand2_2 | PASS 0.8s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.4s | PASS 0.5s | PASS 0.3s | PASS 0.3s | PASS 5.0s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_nor2_1 | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 4.7s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_nor2_2 | PASS 0.9s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.4s | PASS 4.4s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_pchg | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 0.3s | PASS 5.0s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_tap | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  | PASS 175.0s | PASS 175.0s |  | PASS 175.0s |  |  |  |  |
| om_tiehi | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.3s | PASS 4.8s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| om_tielo | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 5.0s | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |  |  |  |
| rl_cascin | PASS 4.9s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_cdl | PASS 0.3s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.5s | PASS 0.3s | PASS 4.7s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_cdld | PASS 1.4s | PASS 0.0s | PASS 0.0s | PASS 0.8s | PASS 0.5s |  |  | PASS 0.3s | PASS 0.3s | PASS 4.9s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_cdlu | PASS 0.9s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s |  |  | PASS 0.3s | PASS 0.2s | PASS 4.9s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_clkin | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_fill | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_fille | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_inswitch | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.3s | PASS 0.3s | PASS 4.8s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_inswitch2 | PASS 0.2s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.6s | PASS 0.5s | PASS 4.9s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_inswitchn | PASS 0.3s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.3s | PASS 0.3s | PASS 4.7s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_inswitchn2 | PASS 0.5s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.5s |  |  | PASS 0.7s | PASS 0.7s | PASS 4.6s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_lnka | PASS 0.1s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.2s | PASS 0.3s | PASS 4.4s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_lnkfill | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_lnkga | PASS 0.7s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.4s | PASS 0.5s | PASS 4.6s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_lnkgo | PASS 1.5s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s |  |  | PASS 0.4s | PASS 0.4s | PASS 4.4s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_lnko | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s | PASS 4.6s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_lnkout | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_lnkw | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_pass | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_pwr | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_sep | PASS 0.0s | PASS 0.0s | PASS 0.0s |  | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s |  |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_switch | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s | PASS 4.3s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_term | PASS 0.0s | PASS 0.0s | PASS 0.0s | PASS 0.4s | PASS 0.4s |  |  | PASS 0.2s | PASS 0.2s | PASS 4.4s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |
| rl_wtac | PASS 3.1s | PASS 0.0s | PASS 0.0s | PASS 0.5s | PASS 0.4s |  |  | PASS 0.5s | PASS 0.5s | PASS 4.5s |  |  |  | PASS 175.0s | PASS 175.0s | PASS 175.0s |  |  |

474 passed, 0 failed
