ind_ac: differential impedance of the tank inductor
.include @HEADER@
.include @NETLIST@

xind a b 0 rhoca_ind
idrive b a dc 0 ac 1

.control
set num_threads=1
ac lin 1 @FDRIVE@ @FDRIVE@
let impedance = v(a) - v(b)
let l_diff = imag(impedance)/(2*pi*@FDRIVE@)
let r_diff = real(impedance)
echo "inductor $&l_diff $&r_diff"
.endc
.end
