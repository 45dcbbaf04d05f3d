* apd_noise: the detector model alone, its leakage noise against 2qI at this corner's
* temperature. The input is shorted by a 0 V source whose current a noiseless CCVS turns into
* the output voltage (1 V per A), so onoise is the detector's current noise in A/rtHz.
.include apd.spice
Xdet in 0 apd
Vm   in 0 0
Hm   iout 0 Vm 1
Vdum dum 0 0 ac 1
Rdum dum 0 1k
.control
set num_threads=1
noise v(iout) Vdum dec 10 1k 1meg
setplot noise1
let dens = onoise_spectrum
* the density is white: its mean over the band, and its spread as a check of that
let ref = sqrt(2*1.602176634e-19*50e-9)
let ratio = mean(dens)/ref
let fa = mean(dens)*1e15
let spread = (vecmax(dens)-vecmin(dens))/mean(dens)*100
echo "shot_spread_pct = $&spread"
echo "shot_fa_rthz = $&fa"
echo "shot_ratio = $&ratio"
.endc
.end
