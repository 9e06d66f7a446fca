# Sign-off

| cell | compact | schematic | xor | lvs-netgen | pex-magic | sim-tt | sim-ss | lvs-klayout | drc | drc-4x1 | drc-1x2 | drc-1x8 | drc-8x1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| om_buf_1 | PASS 0.1s | PASS 0.7s | PASS 0.0s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 2.8s | PASS 9.7s | PASS 9.8s | PASS 10.1s |  |  |
| om_buf_2 | PASS 0.1s | PASS 0.8s | PASS 0.0s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 0.2s | PASS 2.8s | PASS 9.7s | PASS 10.8s | PASS 11.2s |  |  |
| om_buf_4 | PASS 0.2s | PASS 0.7s | PASS 0.0s | PASS 0.4s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 2.9s | PASS 10.5s | PASS 10.6s | PASS 10.8s |  |  |
| om_fill_1 | PASS 0.0s | PASS 0.9s | PASS 0.0s |  | PASS 0.3s | PASS 0.1s | PASS 0.1s |  | PASS 8.6s | PASS 8.8s | PASS 8.9s |  |  |
| om_fill_2 | PASS 0.0s | PASS 0.7s | PASS 0.0s |  | PASS 0.2s | PASS 0.1s | PASS 0.1s |  | PASS 8.7s | PASS 8.5s | PASS 8.6s |  |  |
| om_fill_4 | PASS 0.0s | PASS 0.8s | PASS 0.0s |  | PASS 0.3s | PASS 0.2s | PASS 0.2s |  | PASS 8.6s | PASS 8.8s | PASS 8.7s |  |  |
| om_fill_8 | PASS 0.0s | PASS 0.7s | PASS 0.0s |  | PASS 0.3s | PASS 0.1s | PASS 0.2s |  | PASS 8.7s | PASS 8.8s | PASS 8.6s |  |  |
| om_inv_1 | PASS 0.0s | PASS 0.8s | PASS 0.0s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 0.1s | PASS 2.8s | PASS 11.1s | PASS 11.5s | PASS 11.6s |  |  |
| om_inv_2 | PASS 0.1s | PASS 0.7s | PASS 0.0s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 3.0s | PASS 11.7s | PASS 12.1s | PASS 12.6s |  |  |
| om_inv_4 | PASS 0.1s | PASS 0.7s | PASS 0.0s | PASS 0.4s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 3.5s | PASS 11.8s | PASS 11.8s | PASS 12.0s |  |  |
| om_pchg | PASS 0.3s | PASS 0.6s | PASS 0.0s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 3.1s | PASS 11.4s | PASS 11.7s | PASS 11.8s |  |  |
| om_tap | PASS 0.0s | PASS 0.8s | PASS 0.0s |  | PASS 0.3s | PASS 0.1s | PASS 0.1s |  | PASS 11.0s | PASS 11.4s | PASS 11.4s |  |  |
| om_tiehi | PASS 0.0s | PASS 0.7s | PASS 0.0s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 2.9s | PASS 11.2s | PASS 12.2s | PASS 12.5s |  |  |
| om_tielo | PASS 0.0s | PASS 0.8s | PASS 0.0s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 3.0s | PASS 12.2s | PASS 12.5s | PASS 12.3s |  |  |
| rl_cdl | PASS 0.1s | PASS 0.6s | PASS 0.0s | PASS 0.3s | PASS 0.3s | PASS 0.2s | PASS 0.2s | PASS 3.4s | PASS 12.4s |  |  | PASS 13.0s | PASS 13.0s |
| rl_switch | PASS 0.0s | PASS 0.8s | PASS 0.0s | PASS 0.3s | PASS 0.4s | PASS 0.2s | PASS 0.2s | PASS 3.3s | PASS 10.7s |  |  | PASS 12.2s | PASS 11.6s |
| rl_term | PASS 0.0s | PASS 0.6s | PASS 0.0s | PASS 0.4s | PASS 0.3s | PASS 0.2s | PASS 0.1s | PASS 3.5s | PASS 11.3s |  |  | PASS 10.9s | PASS 11.1s |
| rl_wtac | PASS 2.1s | PASS 0.7s | PASS 0.0s | PASS 0.3s | PASS 0.3s | PASS 0.5s | PASS 0.3s | PASS 3.4s | PASS 11.5s |  |  | PASS 11.2s | PASS 11.1s |

188 passed, 0 failed
