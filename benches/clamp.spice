* clamp: fd_int's output clamp held and released as the sequencer does (review of release 0.1,
* R1). The channel is enabled with the CSA reset and the output clamp both held at the
* operating point; csa_rst falls at 0.2 us and out_clamp at 2.2 us, 2 us later (the sequencer's
* N_CLAMP - N_RST = 20 clocks of 100 ns). A 1 pC charge at 9 us gives full scale in the same
* run. Prints:
*   release_pct  largest |outp - outn - baseline| from the clamp's release to the charge, in %
*                of full scale; baseline = the mean over 8-9 us, the settled state
*   fs_mv        full scale: the differential peak for 1 pC against that baseline
*   vrefb_pct, vg_rt_pct   largest deviation of vrefb and vg_rt from their settled values
*                (mean over 8-9 us) while the clamp is held (0 to 2.2 us), in %
* Detector and loads as in the channel benches (fixture_active): 280 pF returned to vdda,
* 50 nA, each output 10 pF || 20 kOhm.
.param qsig=1p tsig=9u
.include ../spice/oshin_channel.spice
.include apd.spice
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven  pwr_en 0 {vddd}
Vrst csa_rst 0 PWL(0 {vddd} 0.2u {vddd} 0.21u 0)
Vclp out_clamp 0 PWL(0 {vddd} 2.2u {vddd} 2.21u 0)
Xdet in vdda apd qsig={qsig} tsig={tsig}
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
Rlp  outp 0 20k
Clp  outp 0 10p
Rln  outn 0 20k
Cln  outn 0 10p
.nodeset v(in)={vdd-0.65} v(xch.csa_out)={vdd-0.5}
.nodeset v(xch.pwr_en_a)={vdd} v(xch.rst_a)={vdd} v(xch.clamp_a)={vdd}
.control
set num_threads=1
save v(outp) v(outn) v(xch.vrefb) v(xch.vg_rt)
tran 0.5n 10.5u 0 1n
let vd = v(outp) - v(outn)
let vr = v(xch.vrefb)
let vg = v(xch.vg_rt)
meas tran vbase avg vd from=8u to=9u
meas tran vpk max vd from=9u to=10.5u
meas tran dmax max vd from=2.2u to=9u
meas tran dmin min vd from=2.2u to=9u
meas tran vr0 avg vr from=8u to=9u
meas tran vrmax max vr from=0 to=2.2u
meas tran vrmin min vr from=0 to=2.2u
meas tran vg0 avg vg from=8u to=9u
meas tran vgmax max vg from=0 to=2.2u
meas tran vgmin min vg from=0 to=2.2u
let fs = vpk - vbase
let fs_mv = 1e3*fs
let exc = abs(dmax - vbase)
if abs(dmin - vbase) > exc
  let exc = abs(dmin - vbase)
end
let release_pct = 100*exc/fs
let dr = abs(vrmax - vr0)
if abs(vrmin - vr0) > dr
  let dr = abs(vrmin - vr0)
end
let vrefb_pct = 100*dr/vr0
let dg = abs(vgmax - vg0)
if abs(vgmin - vg0) > dg
  let dg = abs(vgmin - vg0)
end
let vg_rt_pct = 100*dg/vg0
echo "fs_mv = $&fs_mv"
echo "release_pct = $&release_pct"
echo "vrefb_pct = $&vrefb_pct"
echo "vg_rt_pct = $&vg_rt_pct"
wrdata clamp.txt vd vr vg
.endc
.end
