# Supply current over 60 mismatch samples at tt

Made with `make mismatch`, which runs:

```
signoff sim signoff/lichen_rx.toml supply --corner tt --samples 60 -j 2
```

The design is the schematic with the PMOS follower on vbuf (300 uA) and the output follower at 1.5 mA. Mean and sigma are taken over the 60 samples of each range from spec/values.csv of that run.

| Range | Nominal (mA) | Mean (mA) | Sigma (mA) | Smallest (mA) | Largest (mA) | Mean + 3 sigma (mA) | Samples above 9.5 mA |
|---|---|---|---|---|---|---|---|
| high | 8.04 | 8.07 | 0.50 | 6.95 | 9.32 | 9.57 | 0 |
| low | 8.67 | 8.70 | 0.53 | 7.55 | 10.01 | 10.29 | 4 |

The budget is a mean plus three sigma of at most 9.5 mA in each range, so both ranges miss it. Before the change the same run gave a sigma of 0.52 mA (high) and 0.55 mA (low) and a largest sample of 10.29 mA. MB1 alone accounts for a sigma of 0.46 mA (doc/design_notes.rst, "Supply current under mismatch").
