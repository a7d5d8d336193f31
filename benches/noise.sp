* noise -- input-referred noise of the follower, full load
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.param vin={vdd/2}
Vin VINS 0 DC {vin} AC 1
Vfb OUT FB 0
.control
* The source resistor stays out of the figures: they are the buffer's own noise.
alter @rsrc[noisy] = 0

* Run .noise on the default solver: KLU gives wrong noise figures here.
noise v(out) vin dec 20 10 1meg 1

setplot noise1

* Write the input-referred spectrum for the datasheet's plot.
set wr_singlescale
set wr_vecnames
shell rm -f noise.dat
let en_v = inoise_spectrum
wrdata noise.dat en_v

* Read the densities at 1 kHz, 10 kHz and 1 MHz, exact points of the 20-a-decade grid from 10 Hz.
let f1k = frequency[40]
let f10k = frequency[60]
let f1m = frequency[100]
if abs(f1k - 1e3) > 1e-3 or abs(f10k - 1e4) > 1e-2 or abs(f1m - 1e6) > 1
  echo noise: frequency grid is not the expected one
  quit 1
end
let en_1k_nv = inoise_spectrum[40] * 1e9
let en_10k_nv = inoise_spectrum[60] * 1e9
let en_1m_nv = inoise_spectrum[100] * 1e9
echo en_1k_nv = $&en_1k_nv
echo en_10k_nv = $&en_10k_nv
echo en_1m_nv = $&en_1m_nv

* Integrate from 10 Hz to 1 MHz, input-referred.
setplot noise2
let en_total_uv = inoise_total * 1e6
echo en_total_uv = $&en_total_uv
.endc
.end
