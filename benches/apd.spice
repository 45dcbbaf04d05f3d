* apd: the detector model of the benches (specification, Definitions: Detector).
* 280 pF to AC ground, 50 nA leakage into the CSA input carrying shot noise 2qI at every
* temperature, and a signal current pulse carrying charge qsig into the input, starting at
* tsig and lasting tw (default 1 ns).
*
* Shot noise: Rsh's thermal noise current circulates through the 0 V source Vsh and is
* copied into `in` by Fsh, so it adds noise but no DC current. Rsh = 2kT/(q I) makes
* 4kT/Rsh = 2qI; tc1 = 1/Tnom makes Rsh proportional to absolute temperature, so the
* equality holds at every temperature (Tnom = 27 C = 300.15 K).
.subckt apd in vssa params: qsig=0 tsig=1u tw=1n ileak=50n
Cdet  in vssa 280p
Ileak vssa in {ileak}
Rsh   nsh vssa r={2*1.380649e-23*300.15/(1.602176634e-19*ileak)} tc1={1/300.15}
Vsh   nsh vssa 0
Fsh   vssa in Vsh 1
Isig  vssa in PULSE(0 {qsig/tw} {tsig} 10p 10p {tw-10p} 1)
.ends apd
