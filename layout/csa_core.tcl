# csa_core layout (oshin-shaper release 0.4): Magic batch script on the IHP SG13G2 kit.
# Devices from the kit's generators, placed by their origin (centre); wires painted as plain
# boxes; ports labelled on metal. Devices, nets and ports are cells/csa_core.sch's (Miller
# compensation: C1 from x to in, Cc + Rc on x; the follower drives out). Floorplan (um, x right,
# y up):
#   left edge      vssa (x = -6) and vdda (x = -3) trunks on Metal2
#   y = -12, -8.5  Metal3 rails: vssa, ss (folding sink degeneration)
#   row N  y = 10  Ms (4 x 23 fingers) and Mnc: NMOS, rings joined by a Metal1 rail to vssa
#   row P1 y = 30  M1c (4 x 50 fingers) and Mpc: PMOS, rings on a vdda rail
#   row P2 y = 51  Mpl (2 x 15), Mfs (2 x 30), then Mf in its own n-well (body = out)
#   y = 66..176    input array: 20 units of M1 in 4 rows of 5, symmetric about the ing trunk
#                  (x = 50.4); each row's straps run through its units, rings abut
#   x = 106..300   Rsa, Ma, Ra, Mrs, Mxu on the tap and in tracks (y 76, 80); Cc (57.7 um) and Rc
#                  above them
#   y = 192        the R_T row: ten PMOS units 1/26 u in one orientation, abutting,
#                  D T2 T2 T1 T2 T2 T1 T2 T2 D (R_T1 = two units, R_T2 = six, both centred on the
#                  row's middle; dummies with every terminal on vdda); tracks tap, pz, in, vdda
#                  above it
#   x >= 345       C1/C2: 6 x 6 MIM units of 36.5 um, C1 the centre 2 x 2, C2 the ring of 12
#                  around it, 20 shorted dummies outside. C1: top plates (TopMetal1) on in, the
#                  summing node, bottom plates (Metal5, the larger parasitic) on x, the
#                  amplifier's driven output; C2 likewise turned over: top plates on pz, bottom
#                  plates on out, the follower's low-impedance output. The netlist's first pin of
#                  a MIM is its top plate.
#   x = 312        C2T (16.94 um MIM, the pole-zero trim) at y 176, left of the array between Rc
#                  and the tap riser, under the R_T row: top plate pz, bottom plate out, as C2
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#      layout/csa_core.tcl   (from build/layout; writes csa_core.mag and csa_core.gds there)
if {[file exists csa_core.mag]} {file delete csa_core.mag}
set ::FETS {}
load csa_core
select top cell
edit

proc B {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# via of type t (via1..via5), square s, centred on x y
proc V {t x y {s 0.3}} {
    set h [expr {$s / 2.0}]
    B $t [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# horizontal wire on layer l from x1 to x2 at y (width w); vertical from y1 to y2 at x
proc H {l x1 x2 y {w 0.6}} {
    set h [expr {$w / 2.0}]
    B $l [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc Vw {l x y1 y2 {w 0.6}} {
    set h [expr {$w / 2.0}]
    B $l [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
# via stack from metal a to metal b (1..5) at x y, with 0.6 um pads between
proc S {a b x y} {
    for {set m $a} {$m < $b} {incr m} {
        if {$m > $a} {B metal$m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
        V via$m $x $y
    }
    B metal$b [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$a == 1} {B metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
}
proc place {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}
# MOS from the generator: guard ring (body tie), both gate-contact rows joined on Metal1 with
# via1 and a Metal2 pad on every gate contact, Metal2 on the middle 80 % of every source and
# drain stripe (at full length it comes within 0.15 um of the gate pads: M2.b).
# Geometry kept for the wiring procs below.
proc fet {name type w l nf x y {cov 80}} {
    set c [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf guard 1 \
               topc 1 botc 1 conn_gates 1 viagate 100 viasrc $cov viadrn $cov]
    place $name $c $x $y
    set ::D($name) [list $type $w $l $nf $x $y]
    lappend ::FETS [list $name sg13_hv_$type $w $l $nf]
}
# x of stripe k (0..nf; even k drain, odd k source)
proc sx {name k} {
    lassign $::D($name) t w l nf x y
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}
# Metal3 strap at y+dy over the device, via2 on the drain (par 0) or source (par 1) stripes;
# xa, xb extend it
proc sd {name par dy {xa {}} {xb {}}} {
    lassign $::D($name) t w l nf x y
    set k1 [expr {$nf - (($nf - $par) % 2)}]
    for {set k $par} {$k <= $nf} {incr k 2} {V via2 [sx $name $k] [expr {$y + $dy}] 0.2}
    set x1 [expr {[sx $name $par] - 0.3}]
    set x2 [expr {[sx $name $k1] + 0.3}]
    if {$xa ne {}} {set x1 [expr {min($x1, $xa)}]}
    if {$xb ne {}} {set x2 [expr {max($x2, $xb)}]}
    H metal3 $x1 $x2 [expr {$y + $dy}]
}
# gates: each finger's Metal2 gate pad (top and bottom row) lengthened away from the stripes
# and joined by a Metal2 bar (M2.d: a pad alone is under the minimum area); via2 at the
# fingers ks to the Metal3 gate strap over the top row (y from gy)
proc gy {name} {
    lassign $::D($name) t w l nf x y
    expr {$y + $w / 2.0 + 0.22 + 0.7}
}
proc gs {name {ks {0}} {xa {}} {xb {}}} {
    lassign $::D($name) t w l nf x y
    set yt [expr {$y + $w / 2.0 + 0.22}]
    set yb [expr {$y - $w / 2.0 - 0.22}]
    for {set g 0} {$g < $nf} {incr g} {
        set xg [expr {[sx $name $g] + ($l + 0.38) / 2.0}]
        B metal2 [expr {$xg - 0.14}] [expr {$yt - 0.145}] [expr {$xg + 0.14}] [expr {$yt + 0.85}]
        B metal2 [expr {$xg - 0.14}] [expr {$yb - 0.85}] [expr {$xg + 0.14}] [expr {$yb + 0.145}]
    }
    set x1 [expr {[sx $name 0] + ($l + 0.38) / 2.0 - 0.14}]
    set x2 [expr {[sx $name $nf] - ($l + 0.38) / 2.0 + 0.14}]
    B metal2 $x1 [expr {$yt + 0.55}] $x2 [expr {$yt + 0.85}]
    B metal2 $x1 [expr {$yb - 0.85}] $x2 [expr {$yb - 0.55}]
    foreach k $ks {V via2 [expr {[sx $name $k] + ($l + 0.38) / 2.0}] [expr {$yt + 0.7}] 0.2}
    set x1 [expr {[sx $name 0] + 0.1}]
    set x2 [expr {[sx $name $nf] - 0.1}]
    if {$xa ne {}} {set x1 [expr {min($x1, $xa)}]}
    if {$xb ne {}} {set x2 [expr {max($x2, $xb)}]}
    H metal3 $x1 $x2 [gy $name]
}
# half width and height of a generated MOS, and its ring's centre line offset from the edge
proc hw {name} {
    lassign $::D($name) t w l nf x y
    expr {$nf * ($l + 0.38) / 2.0 + ($t eq "pmos" ? 1.28 : 0.97)}
}
proc hh {name} {
    lassign $::D($name) t w l nf x y
    expr {$w / 2.0 + ($t eq "pmos" ? 1.36 : 1.05)}
}
proc ro {name} {
    lassign $::D($name) t w l nf x y
    expr {$t eq "pmos" ? 0.77 : 0.46}
}
# y of the ring's bottom line
proc rb {name} {
    lassign $::D($name) t w l nf x y
    expr {$y - [hh $name] + [ro $name]}
}
proc label_port {name layer x1 y1 x2 y2 n} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $n
    select clear
}

set vssx -6.0
set vddx -3.0

# ---------------------------------------------------------------- row N: folding sink, NMOS cascode
set yN 10.0
set x 0.0
foreach n {Msa Msb Msc Msd} {
    set h [expr {23 * 2.88 / 2.0 + 0.97}]
    fet $n nmos 10 2.5 23 [expr {$x + $h}] $yN
    set x [expr {$x + 2 * $h}]
}
fet Mnc nmos 10 1 20 [expr {$x + 20 * 1.38 / 2.0 + 0.97}] $yN
# f (Ms drains, Mnc sources) on one strap; ss (Ms sources); x (Mnc drains)
foreach n {Msa Msb Msc Msd} {sd $n 0 2.5}
sd Mnc 1 2.5
H metal3 [sx Msa 0] [sx Mnc 19] [expr {$yN + 2.5}]
foreach n {Msa Msb Msc Msd} {sd $n 1 -2.5}
H metal3 [sx Msa 1] [sx Msd 23] [expr {$yN - 2.5}]
sd Mnc 0 -2.5
foreach n {Msa Msb Msc Msd} {gs $n {11}}
H metal3 [sx Msa 0] [sx Msd 23] [gy Msa]
gs Mnc {9}
# rings to vssa: Metal1 rail on the ring bottoms, to the trunk
H metal1 $vssx [expr {[sx Mnc 20] + 0.9}] [rb Msa] 0.16
S 1 2 $vssx [rb Msa]

# ---------------------------------------------------------------- row P1: input cascode, load cascode
set yP1 30.41
set x 0.0
foreach n {M1ca M1cb M1cc M1cd} {
    set h [expr {50 * 0.88 / 2.0 + 1.28}]
    fet $n pmos 10 0.5 50 [expr {$x + $h}] $yP1
    set x [expr {$x + 2 * $h}]
}
fet Mpc pmos 10 1 40 [expr {$x + 40 * 1.38 / 2.0 + 1.28}] $yP1
foreach n {M1ca M1cb M1cc M1cd} {sd $n 1 2.5; sd $n 0 -2.5}
H metal3 [sx M1ca 1] [sx M1cd 49] [expr {$yP1 + 2.5}]
H metal3 [sx M1ca 0] [sx M1cd 50] [expr {$yP1 - 2.5}]
sd Mpc 1 2.5
sd Mpc 0 -2.5
foreach n {M1ca M1cb M1cc M1cd} {gs $n {24}}
H metal3 [sx M1ca 0] [sx M1cd 50] [gy M1ca]
gs Mpc {19}
H metal1 $vddx [expr {[sx Mpc 40] + 1.0}] [rb M1ca] 0.16
S 1 2 $vddx [rb M1ca]
# f: row N strap to the M1c drains
foreach n {M1ca M1cb M1cc M1cd} {
    set xf [expr {[lindex $::D($n) 4] + 3.0}]
    Vw metal4 $xf [expr {$yN + 2.5}] [expr {$yP1 - 2.5}]
    V via3 $xf [expr {$yN + 2.5}]
    V via3 $xf [expr {$yP1 - 2.5}]
}

# ---------------------------------------------------------------- row P2: load, follower source, follower
set yP2 51.13
set x 0.0
foreach n {Mpla Mplb} {
    set h [expr {15 * 3.38 / 2.0 + 1.28}]
    fet $n pmos 10 3 15 [expr {$x + $h}] $yP2
    set x [expr {$x + 2 * $h}]
}
foreach n {Mfsa Mfsb} {
    set h [expr {30 * 1.38 / 2.0 + 1.28}]
    fet $n pmos 10 1 30 [expr {$x + $h}] $yP2
    set x [expr {$x + 2 * $h}]
}
set xMfsR $x
fet Mf pmos 10 0.4 40 [expr {$x + 6.0 + 40 * 0.78 / 2.0 + 1.28}] $yP2
# vdda: Mpl and Mfs sources, to the trunk
foreach n {Mpla Mplb Mfsa Mfsb} {sd $n 1 2.5}
H metal3 $vddx [sx Mfsb 29] [expr {$yP2 + 2.5}]
V via2 $vddx [expr {$yP2 + 2.5}]
# xp (Mpl drains), fo (Mfs drains)
foreach n {Mpla Mplb} {sd $n 0 -2.5}
H metal3 [sx Mpla 0] [sx Mplb 14] [expr {$yP2 - 2.5}]
foreach n {Mfsa Mfsb} {sd $n 0 -2.5}
H metal3 [sx Mfsa 0] [sx Mfsb 30] [expr {$yP2 - 2.5}]
foreach n {Mpla Mplb} {gs $n {7}}
H metal3 [sx Mpla 0] [sx Mplb 15] [gy Mpla]
foreach n {Mfsa Mfsb} {gs $n {14}}
H metal3 [sx Mfsa 0] [sx Mfsb 30] [gy Mfsa]
H metal1 $vddx [expr {$xMfsR - 0.5}] [rb Mpla] 0.16
S 1 2 $vddx [rb Mpla]
# Mf: source and body on out, drain to vssa, gate x
set xMfL [expr {[lindex $::D(Mf) 4] - [hw Mf]}]
sd Mf 1 2.5 [expr {$xMfL - 0.8}]
S 1 3 [expr {$xMfL - 0.8}] [expr {$yP2 + 2.5}]
H metal1 [expr {$xMfL - 0.8}] [expr {$xMfL + 0.77}] [expr {$yP2 + 2.5}] 0.3
sd Mf 0 -2.5
gs Mf {19}
# out: Mfs drains up and over to Mf's source strap (Metal4); TopMetal2 joins it to Ra and C2
# (section "out" below)
set xa [expr {[sx Mfsb 30] - 2.0}]
set xb [expr {$xMfL + 4.0}]
V via3 $xa [expr {$yP2 - 2.5}]
Vw metal4 $xa [expr {$yP2 - 2.5}] [expr {$yP2 + 9.0}]
H metal4 $xa $xb [expr {$yP2 + 9.0}]
Vw metal4 $xb [expr {$yP2 + 9.0}] [expr {$yP2 + 2.5}]
V via3 $xb [expr {$yP2 + 2.5}]
# xp: Mpc sources to the Mpl drains (channel track at y 40.77)
set xq [expr {[sx Mpc 1] + 11.0}]
Vw metal4 $xq [expr {$yP1 + 2.5}] 40.77
V via3 $xq [expr {$yP1 + 2.5}]
V via3 $xq 40.77
H metal3 $xq 100.0 40.77
V via3 100.0 40.77
Vw metal4 100.0 40.77 [expr {$yP2 - 2.5}]
V via3 100.0 [expr {$yP2 - 2.5}]
# x: Mnc drains, Mpc drains, Mf gate, Mxu, Rc, C1 (Metal4 at 240, 230 and 290; Metal3 track at
# y 20 out to C1's bottom plates)
Vw metal4 240.0 [expr {$yP1 - 2.5}] 20.0
V via3 240.0 [expr {$yP1 - 2.5}]
V via3 240.0 20.0
H metal3 240.0 465.0 20.0
V via3 290.0 20.0
V via3 290.0 [expr {$yN - 2.5}]
Vw metal4 230.0 [expr {$yP1 - 2.5}] [gy Mf]
V via3 230.0 [expr {$yP1 - 2.5}]
V via3 230.0 [gy Mf]


# ---------------------------------------------------------------- input array M1_1..M1_20 (gates ing)
set ya0 79.36
set xc 50.4
for {set r 0} {$r < 4} {incr r} {
    set yr [expr {$ya0 + $r * 27.72}]
    for {set c 0} {$c < 5} {incr c} {
        set n M1_[expr {$r * 5 + $c + 1}]
        fet $n pmos 25 0.5 20 [expr {10.08 + $c * 20.16}] $yr
        sd $n 1 6.0
        sd $n 0 -6.0
        gs $n {9}
    }
    # row straps: vdda (to the trunk), d1, ing; ring rail to the trunk
    H metal3 $vddx 100.8 [expr {$yr + 6.0}]
    V via2 $vddx [expr {$yr + 6.0}]
    H metal3 0.5 100.3 [expr {$yr - 6.0}]
    H metal3 0.5 100.3 [gy $n]
    H metal1 $vddx 100.8 [rb $n] 0.16
    S 1 2 $vddx [rb $n]
    # ing: the centre trunk; d1: two trunks at the array's sides, symmetric about it
    V via3 $xc [gy $n]
    foreach xd {2.0 98.8} {V via3 $xd [expr {$yr - 6.0}]}
}
set ytop [gy M1_20]
Vw metal4 $xc 80.0 $ytop
foreach xd {2.0 98.8} {
    Vw metal4 $xd [expr {$yP1 + 2.5}] [expr {$ya0 + 3 * 27.72 - 6.0}]
    V via3 $xd [expr {$yP1 + 2.5}]
}

# ---------------------------------------------------------------- Ma, Rsa, Ra, Mrs, Mxu
# Metal3 tracks: tap 76 (Ma, Ra, Mrs, up to the R_T row at x 326), in 80 (Mrs, up to the R_T row
# and C1 at x 333), vdda 85.36 (array row 0's strap)
set ytap 76.0
set yin 80.0
set yvd [expr {$ya0 + 6.0}]
set xtapr 326.0
set xinr 333.0
H metal3 100.8 298.0 $yvd
H metal3 130.0 $xtapr $ytap
H metal3 272.0 $xinr $yin
set yR 70.0
# Ma: tap sink (drains tap, sources sa, gate nb)
fet Ma nmos 4 2.5 12 135.0 $yR
sd Ma 0 1.0
sd Ma 1 -1.0 110.0
gs Ma {5}
V via3 135.0 [expr {$yR + 1.0}]
Vw metal4 135.0 [expr {$yR + 1.0}] $ytap
V via3 135.0 $ytap
# Ma ring to vssa (Metal4 down to the vssa rail)
B metal1 127.85 [expr {[rb Ma] - 1.9}] 128.15 [rb Ma]
S 1 4 128.0 [expr {[rb Ma] - 1.6}]
Vw metal4 128.0 [expr {[rb Ma] - 1.6}] -12.0
V via3 128.0 -12.0
# rppd resistors (their guard ring is the body, tied to vssa); contacts at y +- (l/2 + 0.28),
# ring at x +- (w/2 + 0.56)
proc res {name w l x y} {
    set c [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0]
    place $name $c $x $y
    set ::R($name) [list $w $l $x $y]
}
# Rsa: top (vssa, shorted to its ring), bottom (sa)
res Rsa 1 15.8 110.0 72.0
set yt [expr {72.0 + 15.8 / 2.0 + 0.28}]
set yb [expr {72.0 - 15.8 / 2.0 - 0.28}]
B metal1 109.7 $yt 110.3 [expr {72.0 + 15.8 / 2.0 + 1.45 + 0.6}]
S 2 3 110.0 $yb
Vw metal3 110.0 $yb [expr {$yR - 1.0}]
S 1 4 110.0 [expr {$yt + 1.45}]
Vw metal4 110.0 [expr {$yt + 1.45}] -12.0
V via3 110.0 -12.0
# Ra: 1.0 kOhm (rppd 4/15.2 u), out (top, to TopMetal2 below) to tap (bottom); centred so
# that its bottom contact lies on the tap track (y 76)
set lRa 15.2
set yRa [expr {$ytap + $lRa / 2.0 + 0.28}]
res Ra 4 $lRa 165.0 $yRa
set ytRa [expr {$yRa + $lRa / 2.0 + 0.28}]
set ybRa [expr {$yRa - $lRa / 2.0 - 0.28}]
S 2 4 165.0 $ybRa
Vw metal4 165.0 $ybRa $ytap
V via3 165.0 $ytap
S 1 4 [expr {165.0 - 2.56}] 78.0
Vw metal4 [expr {165.0 - 2.56}] 78.0 -12.0
V via3 [expr {165.0 - 2.56}] -12.0
# Mrs: reset switch, source tap, drain in, gate rstb (Metal2 stubs out of the small device)
fet Mrs pmos 1.2 0.45 1 276.0 $yR
set xdn [sx Mrs 0]
set xsn [sx Mrs 1]
B metal2 [expr {$xdn - 2.3}] [expr {$yR - 0.3}] $xdn [expr {$yR + 0.3}]
B metal2 $xsn [expr {$yR - 0.3}] [expr {$xsn + 1.6}] [expr {$yR + 0.3}]
S 2 4 [expr {$xdn - 2.0}] $yR
S 2 4 [expr {$xsn + 1.3}] $yR
Vw metal4 [expr {$xdn - 2.0}] $yR $yin
V via3 [expr {$xdn - 2.0}] $yin
Vw metal4 [expr {$xsn + 1.3}] $yR $ytap
V via3 [expr {$xsn + 1.3}] $ytap
gs Mrs
S 1 4 [expr {276.0 - [hw Mrs] + 0.77}] [expr {$yR - 3.0}]
B metal1 [expr {276.0 - [hw Mrs] + 0.69}] [expr {$yR - 3.0}] [expr {276.0 - [hw Mrs] + 0.85}] $yR
Vw metal4 [expr {276.0 - [hw Mrs] + 0.77}] [expr {$yR - 3.0}] $yvd
V via3 [expr {276.0 - [hw Mrs] + 0.77}] $yvd
# Mxu: standby pull-up of x (source vdda, drain x, gate act); Metal2 stubs out of the small device
set xu 296.0
set yu 62.0
fet Mxu pmos 0.5 0.45 1 $xu $yu 60
set xdn [sx Mxu 0]
set xsn [sx Mxu 1]
B metal2 [expr {$xdn - 1.9}] [expr {$yu - 0.115}] [expr {$xdn + 0.1}] [expr {$yu + 0.115}]
B metal2 [expr {$xsn - 0.1}] [expr {$yu - 0.115}] [expr {$xsn + 1.9}] [expr {$yu + 0.115}]
S 2 4 [expr {$xdn - 1.6}] $yu
H metal4 290.0 [expr {$xdn - 1.6}] $yu
S 2 4 [expr {$xsn + 1.6}] $yu
gs Mxu
set xur [expr {$xu + [hw Mxu] - 0.77}]
B metal1 [expr {$xur - 0.08}] [expr {$yu - 3.3}] [expr {$xur + 0.08}] $yu
S 1 4 $xur [expr {$yu - 3.0}]
H metal4 $xur [expr {$xsn + 1.6}] [expr {$yu - 3.0}]
Vw metal4 [expr {$xsn + 1.6}] [expr {$yu - 3.0}] $yvd
V via3 [expr {$xsn + 1.6}] $yvd

# ---------------------------------------------------------------- Rs (ss to vssa), the vssa and ss rails
res Rs 20 16.4 318.0 0.0
set ytRs [expr {16.4 / 2.0 + 0.28}]
H metal3 $vssx 560.0 -12.0
S 2 3 $vssx -12.0
H metal3 262.0 318.0 -8.5
Vw metal4 262.0 [expr {$yN - 2.5}] -8.5
V via3 262.0 [expr {$yN - 2.5}]
V via3 262.0 -8.5
S 2 3 318.0 [expr {-$ytRs}]
Vw metal3 318.0 [expr {-$ytRs}] -8.5
B metal1 317.7 $ytRs 318.3 [expr {16.4 / 2.0 + 1.45 - 0.3}]
S 2 4 322.0 $ytRs
Vw metal4 322.0 $ytRs -12.0
V via3 322.0 -12.0
# Mf drain to vssa
V via3 220.0 [expr {$yP2 - 2.5}]
Vw metal4 220.0 [expr {$yP2 - 2.5}] -12.0
V via3 220.0 -12.0

# ---------------------------------------------------------------- Rc and Cc: the load of x
# Rc 100 Ohm (rppd 10/3.6 u) right of Cc: bottom contact x (the Metal4 trunk at 290), top
# contact cz, bridged on TopMetal1 to Cc's top plate. Cc 5.0 pF (57.7 um): top plate cz, bottom
# plate (Metal5) vssa through a tab on its left edge (no via under the MIM).
set xRc 292.0
set yRc 120.0
res Rc 10 3.6 $xRc $yRc
set ybRc [expr {$yRc - 1.8 - 0.28}]
set ytRc [expr {$yRc + 1.8 + 0.28}]
Vw metal4 290.0 [expr {$yN - 2.5}] $ybRc
S 2 4 290.0 $ybRc
S 2 5 $xRc $ytRc
B metal5 [expr {$xRc - 1.4}] [expr {$ytRc - 1.4}] [expr {$xRc + 1.4}] [expr {$ytRc + 1.4}]
V via5 $xRc $ytRc 0.9
B metal6 268.0 [expr {$ytRc - 1.5}] [expr {$xRc + 1.5}] [expr {$ytRc + 1.5}]
# Rc ring to vssa
set xRr [expr {$xRc - 5.56}]
S 1 4 $xRr $yRc
Vw metal4 $xRr $yRc -12.0
V via3 $xRr -12.0
set cc [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7 wmax 75 lmax 75]
place Cc $cc 245.0 $yRc
B metal5 210.0 93.0 216.5 98.0
V via4 212.0 95.5 0.3
Vw metal4 212.0 95.5 -12.0
V via3 212.0 -12.0

# power trunks
Vw metal2 $vssx -12.0 [rb Msa]

# ---------------------------------------------------------------- C1/C2 MIM array with dummies
set cu [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 wmax 75 lmax 75]
set x0 345.0
set y0 0.0
proc kind {i j} {
    if {$i == 0 || $j == 0 || $i == 5 || $j == 5} {return D}
    if {($i == 2 || $i == 3) && ($j == 2 || $j == 3)} {return C1}
    return C2
}
set n1 0; set n2 0; set nd 0
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set k [kind $i $j]
        if {$k eq "C1"} {set nm C1_[incr n1]} elseif {$k eq "C2"} {set nm C2_[incr n2]} else {set nm CD[incr nd]}
        set X($i,$j) [expr {$x0 + 20.0 + 40.0 * $i}]
        set Y($i,$j) [expr {$y0 + 20.0 + 40.0 * $j}]
        place $nm $cu $X($i,$j) $Y($i,$j)
    }
}
# bridges between neighbours of the same group: top plates (TopMetal1) and bottom plates (Metal5);
# C1 and C2 share no plate. C2's bottom plates (out) form a ring: its link (1,4)-(2,4) is left open
# for pz's way down from the top plates (an island there); the other eleven links join all twelve.
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set k [kind $i $j]
        if {$i < 5} {
            set k2 [kind [expr {$i + 1}] $j]
            set xm [expr {$X($i,$j) + 20.0}]
            if {$k eq $k2} {
                B metal6 [expr {$xm - 3.0}] [expr {$Y($i,$j) - 4.0}] [expr {$xm + 3.0}] [expr {$Y($i,$j) + 4.0}]
                if {!($i == 1 && $j == 4)} {
                    B metal5 [expr {$xm - 2.0}] [expr {$Y($i,$j) - 4.0}] [expr {$xm + 2.0}] [expr {$Y($i,$j) + 4.0}]
                }
            }
        }
        if {$j < 5} {
            set k2 [kind $i [expr {$j + 1}]]
            set ym [expr {$Y($i,$j) + 20.0}]
            if {$k eq $k2} {
                B metal6 [expr {$X($i,$j) - 4.0}] [expr {$ym - 3.0}] [expr {$X($i,$j) + 4.0}] [expr {$ym + 3.0}]
                B metal5 [expr {$X($i,$j) - 4.0}] [expr {$ym - 2.0}] [expr {$X($i,$j) + 4.0}] [expr {$ym + 2.0}]
            }
        }
    }
}
# C1 bottoms (x): Metal5 cross at the centre, via4, Metal4 down the centre gap to the x track (y 20)
set xm [expr {$x0 + 120.0}]
set ym [expr {$y0 + 120.0}]
B metal5 [expr {$xm - 2.0}] [expr {$ym - 24.0}] [expr {$xm + 2.0}] [expr {$ym + 24.0}]
V via4 $xm $ym 0.3
Vw metal4 $xm $ym 20.0
V via3 $xm 20.0
# C1 tops (in): TopVia2 on the top-plate bridge of C1 units (2,3)-(3,3), TopMetal2 left to the
# in riser (x 333), a stack down to its Metal4
set yi [expr {$y0 + 140.0}]
V via6 $xm $yi 1.9
B metal7 [expr {$xm - 1.5}] [expr {$yi - 1.5}] [expr {$xm + 1.5}] [expr {$yi + 1.5}]
B metal7 [expr {$xinr - 1.5}] [expr {$yi - 1.5}] [expr {$xm + 1.5}] [expr {$yi + 1.5}]
B metal6 [expr {$xinr - 1.5}] [expr {$yi - 1.5}] [expr {$xinr + 1.5}] [expr {$yi + 1.5}]
V via6 $xinr $yi 1.9
B metal5 [expr {$xinr - 1.4}] [expr {$yi - 1.4}] [expr {$xinr + 1.4}] [expr {$yi + 1.4}]
V via5 $xinr $yi 0.9
V via4 $xinr $yi 0.3
# C2 tops (pz): under the top-plate bridge of C2 units (1,4)-(2,4) a Metal5 island (1 um wide in
# the 2.3 um gap between the bottom plates, 0.65 um from each) with TopVia1 up to the bridge and
# Via4 down to Metal4, which rises to the pz track
set xp2 [expr {$x0 + 80.0}]
set yp2 [expr {$y0 + 180.0}]
B metal5 [expr {$xp2 - 0.5}] [expr {$yp2 - 2.0}] [expr {$xp2 + 0.5}] [expr {$yp2 + 2.0}]
V via5 $xp2 $yp2 0.9
V via4 $xp2 $yp2 0.3
# dummies: top and bottom rings shorted (TopVia1 on a bottom bridge), to vssa
set xdd [expr {$x0 + 80.0}]
set ydd [expr {$y0 + 20.0}]
V via5 $xdd $ydd 0.9
V via4 [expr {$xdd}] [expr {$ydd - 3.0}] 0.3
Vw metal4 $xdd [expr {$ydd - 3.0}] -12.0
V via3 $xdd -12.0

# ---------------------------------------------------------------- out: C2 bottoms, Ra, the follower
# C2's bottom plates from below: Via4 on the bottom-plate bridge of C2 units (1,1)-(1,2), Metal4
# left along the gap between rows 1 and 2 (y 80) to a stack up to TopMetal2 at x 340, left of the
# array; TopMetal2 along y 80 to Ra's top (x 165); a branch at x 204.4 down to the follower's
# Metal4 (Mf source, Mfs drains)
set xc2 [expr {$x0 + 60.0}]
set xo 340.0
set yo [expr {$y0 + 80.0}]
V via4 $xc2 $yo 0.3
H metal4 $xo $xc2 $yo
V via4 $xo $yo 0.3
B metal5 [expr {$xo - 1.4}] [expr {$yo - 1.4}] [expr {$xo + 1.4}] [expr {$yo + 1.4}]
V via5 $xo $yo 0.9
B metal6 [expr {$xo - 1.5}] [expr {$yo - 1.5}] [expr {$xo + 1.5}] [expr {$yo + 1.5}]
V via6 $xo $yo 1.9
B metal7 163.5 [expr {$yo - 1.5}] [expr {$xo + 1.5}] [expr {$yo + 1.5}]
B metal7 163.5 [expr {$yo - 1.5}] 166.5 [expr {$ytRa + 2.0}]
S 2 5 165.0 $ytRa
B metal5 164.0 [expr {$ytRa - 0.5}] 166.0 [expr {$ytRa + 1.5}]
V via5 165.0 [expr {$ytRa + 0.5}] 0.9
B metal6 163.5 [expr {$ytRa - 0.5}] 166.5 [expr {$ytRa + 2.0}]
V via6 165.0 [expr {$ytRa + 0.8}] 1.9
set yf [expr {$yP2 + 9.0}]
B metal7 [expr {$xb - 1.5}] [expr {$yf - 1.5}] [expr {$xb + 1.5}] [expr {$yo + 1.5}]
V via6 $xb $yf 1.9
B metal6 [expr {$xb - 1.5}] [expr {$yf - 1.5}] [expr {$xb + 1.5}] [expr {$yf + 1.5}]
V via5 $xb $yf 0.9
B metal5 [expr {$xb - 1.4}] [expr {$yf - 1.4}] [expr {$xb + 1.4}] [expr {$yf + 1.4}]
V via4 $xb $yf 0.3

# ---------------------------------------------------------------- R_T row (y 192) and its tracks
# Ten identical units (PMOS w 1 u, l 26 u, body vdda) in one orientation, abutting n-wells; drain
# stripe (k 0) on pz or in, source stripe (k 1) on tap; gates on one Metal3 strap (vg_rt) over the
# eight active units; dummies with drain, source and gate on vdda. Tracks (Metal3) above the row:
# tap 198, pz 200, in 202, vdda 204; the tap and in risers (Metal4, x 326 and 333) come up from the
# tracks below, pz from C2's top plates (x 425).
set yRT 192.0
set yRtap 198.0
set yRpz 200.0
set yRin 202.0
set yRvd 204.0
set pitch 28.94
set i 0
foreach {n role} {RTd1 dummy RT2_1 pz RT2_2 pz RT1_1 in RT2_3 pz RT2_4 pz RT1_2 in RT2_5 pz RT2_6 pz RTd2 dummy} {
    set xr [expr {20.0 + $pitch / 2.0 + $i * $pitch}]
    fet $n pmos 1 26 1 $xr $yRT
    set xdn [sx $n 0]
    set xsn [sx $n 1]
    V via2 $xdn $yRT 0.2
    V via2 $xsn $yRT 0.2
    B metal3 [expr {$xdn - 0.3}] [expr {$yRT - 0.3}] [expr {$xdn + 0.3}] [expr {$yRT + 0.3}]
    B metal3 [expr {$xsn - 0.3}] [expr {$yRT - 0.3}] [expr {$xsn + 0.3}] [expr {$yRT + 0.3}]
    gs $n
    if {$role eq "dummy"} {
        foreach xx [list $xdn $xsn $xr] yy [list $yRT $yRT [gy $n]] {
            V via3 $xx $yy
            Vw metal4 $xx $yy $yRvd
            V via3 $xx $yRvd
        }
    } else {
        V via3 $xsn $yRT
        Vw metal4 $xsn $yRT $yRtap
        V via3 $xsn $yRtap
        set yd [expr {$role eq "in" ? $yRin : $yRpz}]
        V via3 $xdn $yRT
        Vw metal4 $xdn $yRT $yd
        V via3 $xdn $yd
    }
    incr i
}
H metal3 [expr {[lindex $::D(RT2_1) 4] - 1.0}] [expr {[lindex $::D(RT2_6) 4] + 1.0}] [gy RT1_1]
H metal3 [sx RT2_1 1] $xtapr $yRtap
H metal3 [sx RT2_1 0] $xp2 $yRpz
H metal3 [sx RT1_1 0] $xinr $yRin
H metal3 $vddx [sx RTd2 1] $yRvd
V via2 $vddx $yRvd
# ring rail (n-wells, vdda) to the vdda trunk
H metal1 $vddx [expr {[lindex $::D(RTd2) 4] + [hw RTd2] - 1.0}] [rb RT1_1] 0.16
S 1 2 $vddx [rb RT1_1]
# risers
V via3 $xtapr $ytap
Vw metal4 $xtapr $ytap $yRtap
V via3 $xtapr $yRtap
V via3 $xinr $yin
Vw metal4 $xinr $yin $yRin
V via3 $xinr $yRin
Vw metal4 $xp2 $yp2 $yRpz
V via3 $xp2 $yRpz
Vw metal2 $vddx [rb M1ca] $yRvd

# ---------------------------------------------------------------- C2T
# C2T: the pole-zero trim (16.94 um, 0.433 pF, 1.8 % of C2), inside the cell's outline: left of
# the array, right of Rc, in the free column between Rc's ring (x 297.6) and the tap riser
# (x 326), just under the R_T row (its n-wells from y 190.1) and the pz track (y 200). C2's
# orientation: top plate (TopMetal1) on pz, bottom plate (Metal5) on out. Both leave by tabs
# beside the MIM (no via over or under it; no wire under it): pz, the node fed through R_s
# into se_int, takes the short way, a TopMetal1 tab up to a stack (TopVia1, Via4, Via3) onto
# the pz track, 16 um; out, the follower's low-impedance output, the long one, a Metal5 tab
# down to TopVia1 and TopVia2 and TopMetal2 down to out's TopMetal2 line (y 80), 85 um.
set ct [magic::gencell_makecell sg13g2::cap_cmim w 16.94 l 16.94 wmax 75 lmax 75]
set xT 312.0
set yT 176.0
place C2T $ct $xT $yT
# pz: top-plate tab up to the stack on the pz track
B metal6 [expr {$xT - 1.5}] [expr {$yT + 8.0}] [expr {$xT + 1.5}] [expr {$yRpz + 1.5}]
V via5 $xT $yRpz 0.9
B metal5 [expr {$xT - 1.4}] [expr {$yRpz - 1.4}] [expr {$xT + 1.4}] [expr {$yRpz + 1.4}]
V via4 $xT $yRpz 0.3
B metal4 [expr {$xT - 0.3}] [expr {$yRpz - 0.3}] [expr {$xT + 0.3}] [expr {$yRpz + 0.3}]
V via3 $xT $yRpz
# out: bottom-plate tab down to TopVia1, TopMetal1 pad, TopVia2, TopMetal2 down to y 80
set yTo [expr {$yT - 13.0}]
B metal5 [expr {$xT - 1.4}] [expr {$yTo - 1.4}] [expr {$xT + 1.4}] [expr {$yT - 8.0}]
V via5 $xT $yTo 0.9
B metal6 [expr {$xT - 1.5}] [expr {$yTo - 1.5}] [expr {$xT + 1.5}] [expr {$yTo + 1.5}]
V via6 $xT $yTo 1.9
B metal7 [expr {$xT - 1.5}] 78.5 [expr {$xT + 1.5}] [expr {$yTo + 1.5}]

# ---------------------------------------------------------------- ports
label_port in metal3 300.0 [expr {$yin - 0.3}] 303.0 [expr {$yin + 0.3}] 1
label_port ing metal4 [expr {$xc - 0.3}] [expr {$ytop - 0.3}] [expr {$xc + 0.3}] [expr {$ytop + 0.3}] 2
label_port out metal7 [expr {$xo - 1.5}] [expr {$yo - 1.5}] [expr {$xo + 1.5}] [expr {$yo + 1.5}] 3
label_port pz metal3 [expr {$xp2 - 4.0}] [expr {$yRpz - 0.3}] [expr {$xp2 - 1.0}] [expr {$yRpz + 0.3}] 4
label_port vg_rt metal3 [lindex $::D(RT1_1) 4] [expr {[gy RT1_1] - 0.3}] [expr {[lindex $::D(RT1_1) 4] + 0.5}] [expr {[gy RT1_1] + 0.3}] 5
label_port rstb metal3 275.8 [expr {[gy Mrs] - 0.3}] 276.2 [expr {[gy Mrs] + 0.3}] 6
label_port vb1 metal3 [sx M1ca 10] [expr {[gy M1ca] - 0.3}] [sx M1ca 11] [expr {[gy M1ca] + 0.3}] 7
label_port nbf metal3 [sx Msa 5] [expr {[gy Msa] - 0.3}] [sx Msa 6] [expr {[gy Msa] + 0.3}] 8
label_port nbc metal3 [sx Mnc 5] [expr {[gy Mnc] - 0.3}] [sx Mnc 6] [expr {[gy Mnc] + 0.3}] 9
label_port pbc metal3 [sx Mpc 5] [expr {[gy Mpc] - 0.3}] [sx Mpc 6] [expr {[gy Mpc] + 0.3}] 10
label_port pbf metal3 [sx Mpla 3] [expr {[gy Mpla] - 0.3}] [sx Mpla 4] [expr {[gy Mpla] + 0.3}] 11
label_port pbs metal3 [sx Mfsa 5] [expr {[gy Mfsa] - 0.3}] [sx Mfsa 6] [expr {[gy Mfsa] + 0.3}] 12
label_port nb metal3 [sx Ma 2] [expr {[gy Ma] - 0.3}] [sx Ma 3] [expr {[gy Ma] + 0.3}] 13
label_port act metal3 [expr {$xu - 0.2}] [expr {[gy Mxu] - 0.3}] [expr {$xu + 0.2}] [expr {[gy Mxu] + 0.3}] 14
label_port vdda metal2 [expr {$vddx - 0.3}] 100.0 [expr {$vddx + 0.3}] 101.0 15
label_port vssa metal2 [expr {$vssx - 0.3}] -2.0 [expr {$vssx + 0.3}] -1.0 16

# the drawn MOS instances, one a line (name model w-per-finger-um l-um fingers), for
# layout/merge_fingers.py, which joins the extracted fingers by drawn instance
set f [open csa_core.instances w]
puts $f "# generated by layout/csa_core.tcl: csa_core's drawn MOS instances (name model w_um l_um nf); do not edit"
foreach d $::FETS {puts $f [join $d " "]}
close $f

select top cell
save csa_core
gds write csa_core.gds
puts "csa_core: layout written"
quit -noprompt
