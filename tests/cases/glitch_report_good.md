# Substrate network

## Substrate-borne share

| Corner | Whole network (pV s) | No substrate (pV s) | Substrate-borne share (pV s) | Tenfold substrate resistance (pV s) |
|---|---|---|---|---|
| tt | 0.80 | 0.79 | 0.01 | 0.79 |
| ss_cold | 1.21 | 1.19 | 0.02 | 1.19 |

## Next section

| ss_cold | 9 | 9 | 9 | 9 |
