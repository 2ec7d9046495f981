* the bias block's lower varactor level at each corner, told apart by the supply, for benches
* that run the core without the bias block
.param vlow_level={vdd < 1.7 ? 0.64 : (vdd > 1.9 ? 0.75 : 0.70)}
vlow vlow 0 {vlow_level}
