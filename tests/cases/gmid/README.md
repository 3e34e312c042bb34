# Device tables for the tests

The tables in this folder are generated and hold the kit's lv transistors on reduced grids, with the full VDS axis of `bladesizer gmid`. sg13_lv_nmos and sg13_lv_pmos at the slow corner of `signoff/pga.limits.toml` (ss, 85 C), in 20 mV steps of VGS, serve the sizing tests. The two at the fast corner (ff, -40 C), in the full 10 mV steps of VGS, hold the point of finding T1 of the design review for the table tests. They are made, from the repository root, by

```
.venv/bin/python -m bladesizer gmid --corner slow --lengths 4,5.6,16 --widths 0.5,4 --vsb 0,0.4,0.6 --vgs-step 0.02 --out tests/cases/gmid
.venv/bin/python -m bladesizer gmid --corner fast --lengths 8,11.3,16 --widths 0.5 --vsb 0,0.4 --out tests/cases/gmid
```

Each command also compares its tables with ngspice between their VDS nodes and fails past 10 %, and leaves its runs under `build/gmid/run`.
