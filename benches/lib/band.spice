* nominal band, code 4, the one that the tune bench chooses at tt
.param band0=0 band1=0 band2=1
