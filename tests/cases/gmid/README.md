# Device tables for the tests

The two tables in this folder hold sg13_lv_nmos and sg13_lv_pmos at the slow corner of `signoff/pga.limits.toml` on a reduced grid, stored in single precision. They are generated, from the repository root, by

```
.venv/bin/python -m bladesizer gmid --corner slow --lengths 4,5.6,16 --widths 0.5,4 --vsb 0,0.4,0.6 --vds 0.1,0.3,0.6,0.9 --vgs-step 0.02 --float32 --out tests/cases/gmid
```
