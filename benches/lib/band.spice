* nominal band of the whole-circuit benches, code 0
* the calibration's choice at tt (code 4) puts mid tune near 2.40 GHz, under the window, because the
* tuning curve is flat below 0.9 V; code 0 centres mid tune near 2.50 GHz and has the largest swing
.param band0=0 band1=0 band2=0
