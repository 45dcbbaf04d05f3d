* open_input: the CSA with no detector and the reset open (review of release 0.3, G1: with no
* detector, as at wafer probe, in an unpopulated channel or behind an open APD bond, the CSA
* loop of release 0.3 settled into an 86 MHz limit cycle of 0.47 V peak to peak at its output).
* The channel enabled as in fixture_active.spice (outputs loaded with 10 pF || 20 kOhm, the
* operating point taken with the reset closed, csa_rst falling at 0.2 us) with the detector
* model at cdet = 0 and a leakage of 1 pA: no detector means no detector leakage (the model's
* shot-noise resistor needs a current above zero; 1 pA moves the CSA output by 0.13 uV a us,
* where 50 nA would move it by 6 mV a us until R_T1 takes it over, tau_f = 4.8 us).
* The transient keeps 0.5 to 2.5 us (tran's start time: nothing earlier is saved), at most
* 0.2 ns a step (a cycle of 100 MHz and more has at least 50 points). Prints csa_pp_mv, the
* peak-to-peak of the CSA output (csa_core out) over that window, and in_pp_mv, the same at the
* CSA input; the deck exits 1 with no figure if the transient made no plot or stopped early.
.include ../spice/oshin_channel.spice
.include apd.spice
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven  pwr_en 0 {vddd}
Vrst csa_rst 0 PWL(0 {vddd} 0.2u {vddd} 0.21u 0)
Vclp out_clamp 0 0
Xdet in vdda apd cdet=0 ileak=1p
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
Rlp  outp 0 20k
Clp  outp 0 10p
Rln  outn 0 20k
Cln  outn 0 10p
.nodeset v(in)={vdd-0.65} v(xch.csa_out)={vdd-0.5}
.nodeset v(xch.pwr_en_a)={vdd} v(xch.rst_a)={vdd} v(xch.clamp_a)=0
.control
set num_threads=1
save v(xch.csa_out) v(in)
set before = "$curplot"
tran 0.1n 2.5u 0.5u 0.2n
strcmp same $curplot $before
if $same = 0
  echo "open_input: the transient made no plot, no figure"
  quit 1
end
let tend = time[length(time) - 1]
if tend < 2.499e-6
  echo "open_input: the transient stopped at $&tend s, no figure"
  quit 1
end
let tbeg = time[0]
let vout = v(xch.csa_out)
let vin = v(in)
let pp_out = (vecmax(vout) - vecmin(vout))*1e3
let pp_in = (vecmax(vin) - vecmin(vin))*1e3
let npts = length(time)
echo "open_input: window $&tbeg to $&tend s, $&npts points"
echo "csa_pp_mv = $&pp_out"
echo "in_pp_mv = $&pp_in"
.endc
.end
