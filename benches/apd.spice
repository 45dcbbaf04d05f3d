* apd: the detector model of the benches (specification, Definitions: Detector).
* cdet (default 280 pF) from the input to its AC return `ret`, 50 nA leakage into the CSA
* input carrying shot noise 2qI at every temperature, and a signal current pulse carrying
* charge qsig into the input, starting at tsig and lasting tw (default 1 ns). cdet = 0 is no
* detector (an unpopulated channel, an open bond: benches/open_input.spice); the stability
* bench moves cdet from 0 to 400 pF.
*
* AC return: the rail that the CSA's input device is referenced to, its source rail vdda for
* the PMOS input (review of release 0.1, R4): every channel bench connects `ret` to vdda.
* In a system the APD bias filter's capacitor returns there. The leakage and the signal come
* from the detector's own bias supply, which is not a rail of the channel: they flow from
* ground (node 0) into the input, so no supply is credited with them.
*
* Shot noise: Rsh's thermal noise current circulates through the 0 V source Vsh and is
* copied into `in` by Fsh, so it adds noise but no DC current. Rsh = 2kT/(q I) makes
* 4kT/Rsh = 2qI; tc1 = 1/Tnom makes Rsh proportional to absolute temperature, so the
* equality holds at every temperature (Tnom = 27 C = 300.15 K).
.subckt apd in ret params: qsig=0 tsig=1u tw=1n ileak=50n cdet=280p
Cdet  in ret {cdet}
Ileak 0 in {ileak}
Rsh   nsh 0 r={2*1.380649e-23*300.15/(1.602176634e-19*ileak)} tc1={1/300.15}
Vsh   nsh 0 0
Fsh   0 in Vsh 1
Isig  0 in PULSE(0 {qsig/tw} {tsig} 10p 10p {tw-10p} 1)
.ends apd
