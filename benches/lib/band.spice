* nominal band, code 3, the one that the tune bench chooses at tt
.param band0=1 band1=1 band2=0
