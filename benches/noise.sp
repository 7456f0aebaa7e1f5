* kenit noise: splitter with its core load, input-referred noise of (vpos - vneg)/2 from 10 kHz to 10 MHz
.include benches/loads.inc
* The sparse solver, since KLU gives wrong .noise results
.options sparse
.include benches/splitter_loaded.inc

.control
noise v(vpos, vneg) vecho dec 20 10k 10meg
setplot noise2
let split_noise_uv = inoise_total*1e6
print split_noise_uv
.endc
.end
