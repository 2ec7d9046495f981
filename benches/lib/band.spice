* nominal band of the whole-circuit benches, the band that the calibration chooses at tt (code 3)
.param band0=1 band1=1 band2=0
