# Shaper: se_int, fd_int, sf_buf (release 0.1, first cut)

CR-RC^3 with four near-equal time constants after the CSA's pole-zero network. The RC values sit
about 6 % below tau0 = 82 ns so that the amplifier delays bring the peaking time to 247 ns at tt.
Figures below come from the stab benches (`signoff sim signoff/oshin.toml stab_se|stab_fd --corner C`)
and from a scratch chain deck (ideal CSA stand-in: a voltage step behind C2 = 24 pF, R_T2 =
533 kOhm to a tap at the CSA input potential; vrefb an ideal source at se's DC level; both sf_buf
into 10 pF || 20 kOhm). The channel benches (pulse, undershoot, inl, noise) are the lead's and
were not run here.

## Time constants and gains

| stage | element | value | time constant |
|---|---|---|---|
| se_int differentiator | C2 (CSA, 24 pF) x R_s (rppd 3.18 kOhm) | | tau_d = 76 ns |
| se_int integrator | R_i1 (rppd 17.5 kOhm) \|\| C_i1 (MIM 4.42 pF) | gain R_i1/R_s = 5.5 | tau_1 = 77 ns |
| fd_int MFB low-pass | R1 4.14 k, R2 10.0 k, R3 29.0 k, C2 1.42 pF, C1 7.25 pF across the sides (14.5 pF a side for DM) | gain R3/R1 = 7.0 | two real poles, tau_2 = tau_3 = 78 ns (C2 (R2 + R3 + R2 R3/R1) = 2 tau, C1 C2 R2 R3 = tau^2) |
| sf_buf | PMOS follower | 0.983 | pole 84 MHz |

DC gain product 5.5 x 7 x 0.983 = 37.8; with the CR-RC^3 factor 0.224 and 125 mV per pC the
differential peak is 1.008 V for 1 pC at tt (full scale kept at 1.0 V).

Measured (scratch chain, cell netlists from `make netlists`):

| corner | vocm | tpeak (100 fC) | peak 1 pC | peak 100 fC | undershoot 1 pC | outp_i max / outn_i min at 1 pC |
|---|---|---|---|---|---|---|
| tt | 1.20 V | 247.7 ns | 1.008 V | 100.7 mV | 0.0002 % | 1.72 / 0.69 V |
| slow_cold | 1.09 V | 286.3 ns | 0.941 V | 94.1 mV | 0.00001 % | 1.52 / 0.57 V |
| fast_hot | 1.31 V | 211.0 ns (1 pC) | 1.084 V | not run | 0.002 % | 1.93 / 0.83 V |

The gain spread over corners comes largely from the stand-in: its C2 is ideal, so tau_d follows
rppd alone while the other three follow rppd x MIM. With the real C2 (MIM) all four move together.

## se_int

PMOS common-source input (W = 1000 um in 100 fingers of 10 um, L = 0.5 um, 250 uA, gm/ID 15,
gm 3.9 mS), PMOS cascode, NMOS sink (x25 of ib), 5.4 pF on the high-impedance node, the project's
PMOS follower (40/0.45, ng = 4, 200 uA, body to source). The virtual ground sits at
vdda - Vsg: 2.64 V at tt, 2.22 V at slow_cold, 3.05 V at fast_hot (the stand-in tap, a diode copy
of the input device at 250 uA, sits within 4 mV of it). Clamp: a PMOS switch across C_i1 driven
by an inverter (se and the virtual ground sit 0.3 to 0.8 V below vdda, out of an NMOS switch's
reach at fast_hot). Current about 0.49 mA. Open-loop gain about 55 dB.

Stability probe: Vlp (0 V) from the follower output to `se`, Ilp (0 A) into `se`.

| corner | stab_se.pm_deg | crossover |
|---|---|---|
| tt | 69.8 | 51 MHz |
| slow_cold | 67.4 | 55 MHz |
| fast_hot | 72.1 | 48 MHz |

## fd_int

Two-stage Miller amplifier: NMOS input pair (60/0.5, 100 uA each, gm 1.4 mS) with PMOS loads that
are diode-connected for common mode through 2 x 100 kOhm; PMOS common-source output stage (x3,
320 uA) against a fixed NMOS sink (300 uA) and a CMFB-controlled sink; Miller 1.95 pF with
510 Ohm. A single folded-cascode stage was tried first: the 33 kOhm networks load its output and
the DM loop gain was 12 dB. CMFB: resistive sense
(2 x 100 kOhm with 0.5 pF), PMOS pair (vocm on a gate only), 60 uA tail; the controlled sinks are
x2 of its diode. Current about 0.93 mA plus the network current. Clamp: NMOS switches across C2p
and C2n (during clamp the inputs drop to about vocm; the outputs are held at zero difference).

Polarity: se -> R1n -> mn -> R2n -> vgn on the side of outn_i; se rising gives outp_i - outn_i
rising (checked in the chain deck: positive peak for a negative CSA step).

Stability probes Vlpp/Vlpn (0 V) and Ilpp/Ilpn (0 A) between the output stage and the outputs:
driven in antiphase for the DM loop, in phase for the CM loop (both the CMFB and the networks).

| corner | pm_dm_deg | DM crossover | DM loop gain at 1 kHz | pm_cm_deg | CM crossover | CM loop gain at 1 kHz |
|---|---|---|---|---|---|---|
| tt | 80.7 | 99 MHz | 44.0 dB | 92.0 | 3.7 MHz | 12.9 dB |
| slow_cold | 85.7 | 102 MHz | 45.6 dB | 91.2 | 3.5 MHz | 13.3 dB |
| fast_hot | 76.5 | 99 MHz | 42.5 dB | 94.5 | 3.6 MHz | 11.8 dB |

### Common-mode DC current of the networks

(vrefb - vocm)/(R1 + R3), R1 + R3 = 33.1 kOhm, sourced by the se and vrefb followers and sunk by
the outputs (operating point of the chain deck, vrefb = se's level):

| corner | vrefb (= se) | vocm | output CM | current a side (op) |
|---|---|---|---|---|
| tt | 2.637 V | 1.20 V | 1.195 V | 43.8 uA |
| slow_cold | 2.220 V | 1.09 V | 1.033 V | 33.0 uA |
| fast_hot | 3.045 V | 1.31 V | 1.366 V | 56.2 uA |

At fast_hot the current is 1 uA above the 55 uA budget; with vrefb at 2.0 V at slow_cold (the
architecture's level, lower than this stand-in's 2.22 V) it would be about 28 uA.

## sf_buf

PMOS follower W = 400 um (40 fingers), L = 0.4 um, body tied to its source (own n-well), drain to
vssa; current source 0.6 mA (x30 PMOS mirror of 20 uA), Vdsat 0.21 V; gain 0.983, Vsg 0.75 V at
tt (0.86 V at slow_cold, 0.64 V at fast_hot). Standby (pwr_en_a low): an NMOS series switch opens
between `in` and the follower gate, a PMOS takes the gate to vdda and another takes the
current-source gate to vdda. The series switch keeps the pull-up from feeding fd_int's networks
(vdda through R3 and R1 into vrefb would be about 100 uA). Measured standby at fast_hot (scratch
transient, 20 us, ib = 0): 5.7 nA in the 20 kOhm load.

### vocm window at slow_cold (3.0 V, -30 C)

| limit | from | output CM bound | vocm bound (CMFB error -57 mV) |
|---|---|---|---|
| low | fd_int output sink: outn_i min = CM - 0.56 V >= Vdsat 0.25 V + 0.05 V | >= 0.86 V | >= 0.92 V |
| high | sf_buf current source: vdda - (CM + 0.56 + Vsg 0.86) >= Vdsat 0.18 + 0.05 V | <= 1.35 V | <= 1.40 V |

Window 0.92 to 1.40 V for vocm at slow_cold. Chosen: vocm = 0.364 x vdda (1.20 V at tt, 1.09 V
at slow_cold, 1.31 V at fast_hot), a divider of vdda as the bias block builds it. The 0.56 V is
the full-scale swing (0.5 V) plus the 60 mV offset allowance.

## Open

- CMFB loop gain only 12-13 dB: the output common mode misses vocm by -57 mV (slow_cold) to
  +56 mV (fast_hot). Inside the window, but a second gain stage in the CMFB (or control of the
  stage-1 loads) would tighten it.
- INL, noise and mismatch not run (the lead's channel benches). Resistors are 1 um wide rppd;
  matching of R1/R3 between the sides sets part of the output offset: not yet sized for it.
- The stand-in C2 is ideal; the corner gain spread above should shrink with the real csa_core.
