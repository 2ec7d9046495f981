* nominal band, code 5, the one that the tune bench chooses at tt
.param band0=1 band1=0 band2=1
