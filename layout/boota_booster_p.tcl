# boota_booster_p, nmos-input gain booster for the amp's pmos cascodes
# pins: in ref out west, bias east, vdd top, vss bottom
set cell boota_booster_p
file mkdir build/layout
load $cell
snap internal

# paint, vias, the kit device generator and edge pins, shared with the other booster
source [file join [file dirname [info script]] booster_draw.tcl]

# floorplan
set W [expr {62 * $G}]; set H [expr {130 * $G}]
set xp 5.73; set c1 12.035; set xm 15.43; set c2 18.825; set xs 14.585; set xt 2.225; set xc 5.225

# rails, west vss strap, vss bus
rect metal1 0 0 $W 0.8; label vss c metal1; port make
rect metal1 0 [expr {$H - 0.65}] $W $H; label vdd c metal1; port make
rect metal2 0 [expr {$H - 1.0}] $W $H; for {set x 0.5} {$x < $W - 0.3} {set x [expr {$x + 1.0}]} {via1 $x [expr {$H - 0.33}]}
rect psd 0.2 0.125 [expr {$W - 0.2}] 0.475; rect psc 0.3 0.215 [expr {$W - 0.3}] 0.385; rect mcon 0.3 0.215 [expr {$W - 0.3}] 0.385
rect metal1 0.1 0 0.6 27.3
rect metal1 0.1 18.0 17.3 18.5

# devices
dev xpair nfet 5 0.5 10 $xp 22.785 viagl 100 viagr 100
dev xcasp1 pfet 5 0.15 1 $c1 21.9 topc 1 botc 0
dev xcasp2 pfet 5 0.15 1 $c2 21.9 topc 1 botc 0
dev xmir nfet 3 0.75 2 $xm 20.225 topc 1 botc 0 viagb 100
dev xsrc pfet 15.5 1 8 $xs 35.62 topc 0 botc 1 viagt 100
dev xtail nfet 12 1 1 $xt 33.675 topc 1 botc 0 viagb 100
dev xtailcas nfet 6 0.5 1 $xc 30.675 topc 1 botc 0 viagb 100
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcomp w 17 l 17
set mx 10.43; set my 9.0
select cell xcomp; move to [r5 [expr {$mx - 9.43}]]um [r5 [expr {$my - 8.7}]]um; select clear

# input pair: d in1 in1 in2 in2 in2 in2 in1 in1 d
set yt [expr {[lindex $::D(xpair) 1] + 1.6}]; set yf1 [expr {$yt - 1.2}]; set yf2 [expr {$yt - 2.4}]
strap xpair $yt {0 1 3 5 7 9 10} [sx xpair 0] [sx xpair 10]
strap xpair $yf1 {2 8} [sx xpair 2] [sx xcasp1 0]; via1 [sx xcasp1 0] $yf1 v
strap xpair $yf2 {4 6} [sx xpair 4] 10.7; via2 10.7 $yf2; hw3 10.7 [sx xcasp2 1] $yf2; via2 [sx xcasp2 1] $yf2
dummy xpair 0 -1 0; dummy xpair 9 1 10
set yi [expr {[gy xpair 1] + 0.55}]; set yr [expr {[gy xpair -1] - 0.55}]
foreach j {1 2 7 8} {stub xpair $j 1 $yi}
foreach j {3 4 5 6} {stub xpair $j -1 $yr}
hw1 0.85 [expr {[fx xpair 8] + 0.23}] $yi; stack 1.0 $yi; pin in 1.0 $yi w
hw1 0.85 [expr {[fx xpair 6] + 0.23}] $yr; via1 1.0 $yr
set yg [grid $yr]; vw2 1.0 $yr $yg; hw2 0 1.0 $yg; rect metal2 0 [expr {$yg - 0.16}] 0.6 [expr {$yg + 0.16}]; label ref c metal2; port make
rect metal1 [expr {[gx xpair 1] - 0.115}] 18.0 [expr {[gx xpair 1] + 0.115}] [expr {[gy xpair -1] + 0.3}]

# pmos cascodes, each in its own well
tie xcasp1 0 -1; tie xcasp2 1 1
hw1 [expr {$c1 - 0.145}] [expr {$W - 0.6}] [py xcasp1 1]
stack [expr {$W - 0.6}] [py xcasp1 1]; pin vcp [expr {$W - 0.6}] [py xcasp1 1] e

# mirror: out | vss | diode
ext xmir 1 18.25
set yo 20.6
vstrap xcasp1 1; vstrap xmir 0 "" [expr {$yo + 0.16}]; strap xmir $yo {} [sx xcasp1 1] [sx xmir 0]; via1 [sx xcasp1 1] $yo v
vstrap xcasp2 0 "" 21.3; vstrap xmir 2; strap xmir $yo {} [sx xmir 2] [sx xcasp2 0]; via1 [sx xcasp2 0] $yo v
hw1 [expr {[fx xmir 0] - 0.355}] [expr {[sx xmir 2] + 0.16}] [py xmir 1]; via1 [sx xmir 2] [py xmir 1]
vw2 [sx xmir 2] [expr {[ey xmir 1] - 0.2}] [py xmir 1]

# out
set y3 [grid 19.3]
via2 [sx xmir 0] $y3; hw3 0 [sx xmir 0] $y3; rect metal3 0 [expr {$y3 - 0.15}] 0.6 [expr {$y3 + 0.15}]; label out c metal3; port make
rect metal4 4.7 [expr {$my + 8.0}] 5.3 [expr {$y3 + 0.2}]; via3 5.0 $y3

# mim bottom plate
foreach x {18.7 19.3} {stack $x 0.55}

# sources, common centroid: vdd | fold1 | vdd | fold2 | vdd | fold2 | vdd | fold1 | vdd
foreach k {0 2 4 6 8} {ext xsrc $k [expr {$H - 0.5}]}
set xb [expr {[sx xsrc 8] + 0.42}]
hw1 [expr {[fx xsrc 0] - 0.48}] [expr {$xb + 0.16}] [py xsrc -1]
stack $xb [py xsrc -1]; pin vbp $xb [py xsrc -1] e
set ys2 [expr {[ey xsrc -1] + 0.5}]; set ys1 [expr {$ys2 + 0.8}]
strap xsrc $ys1 {1 7} [sx xsrc 1] [sx xsrc 7]; vstrap xcasp1 0 "" [expr {$ys1 + 0.16}]
strap xsrc $ys2 {3 5} [sx xsrc 3] [sx xcasp2 1]; vstrap xcasp2 1 "" [expr {$ys2 + 0.16}]

# tail: vss | tailsink, tailcas: tailsink | tail
tie xtail 0 -1
hw1 0.1 [gx xtailcas 1] [gy xtail -1]
strap xtail [expr {[gy xtail -1] + 2.8}] {1} [sx xtail 1] [sx xtailcas 0]; via1 [sx xtailcas 0] [expr {[gy xtail -1] + 2.8}] v
vstrap xtailcas 1 [expr {$yt - 0.16}]
hw1 [expr {$xt - 0.48}] 7.6 [py xtail 1]; stack 7.6 [py xtail 1]; pin vbn 7.6 [py xtail 1] e
hw1 [expr {$xc - 0.23}] 7.0 [py xtailcas 1]; stack 7.0 [py xtailcas 1]; pin vcn 7.0 [py xtailcas 1] e

gds write build/layout/$cell.gds
quit -noprompt
