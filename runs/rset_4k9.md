# Step bench at typical with R_SET at 4.9 kohm

`signoff sim signoff/dac.toml step --corner tt` on a copy of the project whose bench environment
(benches/dac_env.inc) sets rset = 4.9k instead of 4.8k; schematic, first-cut cells, reltol 1e-3.

| figure | R_SET 4.8 kohm | R_SET 4.9 kohm | change |
|---|---|---|---|
| ifs_ma | 4.0015 | 3.9191 | -2.06 % |
| fsadj_v | 0.6005 | 0.6005 | |
| vbp_v | 0.6900 | 0.6919 | |
| vbc_v | 0.3746 | 0.3817 | |
| settle_ns | 1.584 | 1.587 | |

The ideal change is 4.8 / 4.9 - 1 = -2.04 %, so the measured path from VREF through the OTA, the
turn-around, the global mirror and the local bias adds 0.02 % of error.
