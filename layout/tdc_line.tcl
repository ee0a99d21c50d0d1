# tdc_line layout: run by `make tdc-gds` as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tdc_line.tcl
# writes $::env(TDC_GDS_DIR)/tdc_line.gds and .mag; all sizes in um

set out [expr {[info exists ::env(TDC_GDS_DIR)] ? $::env(TDC_GDS_DIR) : "build/gds"}]
file mkdir $out

snap internal
drc off
load tdc_line -force
select top cell
erase *

# geometry: 11 tiles, one per stage; the ladders set the pitch
set pitch 7.56          ;# four res_high_po columns at the kit's 1.89 um
set xoff 3.6            ;# room for the enable inverter
set ntile 11

# rows (y)
set yc_n 2.87           ;# n-ladder centre
set tap_lo 6.20         ;# substrate tap row
set tap_hi 6.50
set vss_lo 6.10
set vss_hi 6.60
set en_lo 6.60          ;# stage 1 enable line, 0.21 below the input gates' end caps
set en_hi 6.80
set n_top 9.30          ;# every nmos ends here
set t_lo 9.85           ;# tracks, 0.58 apart: the r and f runs swing opposite ways
set t_hi 10.75
set well_lo 10.30
set p_bot 11.30         ;# every pmos starts here
set enb_lo 15.89
set enb_hi 16.09
set ntap_lo 16.17
set ntap_hi 16.47
set vdd_lo 16.07
set vdd_hi 16.57
set well_hi 16.70
set yc_p 20.03          ;# p-ladder centre
set y_top 23.00

array set rects {}
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc r {layer x1 y1 x2 y2} {
    global rects
    lappend rects($layer) [list [u $x1] [u $y1] [u $x2] [u $y2]]
}

# via stacks
proc via1 {x y} {
    r metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    r metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    r metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    r metal3 [expr {$x-0.2}] [expr {$y-0.17}] [expr {$x+0.2}] [expr {$y+0.17}]
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc mcon {x y} {
    r locali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

# a contacted diffusion column, li and m1 strapped, m1 run on to y_to
proc column {type x y1 y2 y_to} {
    set c [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    r $c [expr {$x-0.085}] [expr {$y1+0.06}] [expr {$x+0.085}] [expr {$y2-0.06}]
    r locali [expr {$x-0.085}] [expr {$y1-0.02}] [expr {$x+0.085}] [expr {$y2+0.02}]
    r viali [expr {$x-0.085}] [expr {$y1+0.06}] [expr {$x+0.085}] [expr {$y2-0.06}]
    set lo [expr {min($y1, $y_to)}]
    set hi [expr {max($y2, $y_to)}]
    r metal1 [expr {$x-0.115}] $lo [expr {$x+0.115}] $hi
}

# a device or a stack: gates at gx - 0.4 i, contacts at both ends
proc stack {type gx y1 y2 ngate} {
    set d [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set left [expr {$gx - 0.4*($ngate-1) - 0.365}]
    r $d $left $y1 [expr {$gx+0.365}] $y2
}

# gate contact on a track, left of the gate
proc gate_head {gx ty} {
    set px [expr {$gx-0.25}]
    r poly [expr {$gx-0.415}] [expr {$ty-0.165}] [expr {$gx+0.075}] [expr {$ty+0.165}]
    r polycont [expr {$px-0.085}] [expr {$ty-0.085}] [expr {$px+0.085}] [expr {$ty+0.085}]
    r locali [expr {$gx-0.415}] [expr {$ty-0.085}] [expr {$gx-0.085}] [expr {$ty+0.085}]
    r viali [expr {$px-0.085}] [expr {$ty-0.085}] [expr {$px+0.085}] [expr {$ty+0.085}]
    via1 $px $ty
}

# inverter: nmos and pmos on one gate, drains strapped in m1 through the gap; with two gates a
# stack whose rail-side gate is drawn by the caller
proc inverter {gx wn wp tg td {ngate 1}} {
    global n_top p_bot vss_hi vdd_lo
    set nb [expr {$n_top-$wn}]
    set pt [expr {$p_bot+$wp}]
    set xs [expr {$gx-0.22-0.4*($ngate-1)}]
    stack n $gx $nb $n_top $ngate
    stack p $gx $p_bot $pt $ngate
    r poly [expr {$gx-0.075}] [expr {$nb-0.13}] [expr {$gx+0.075}] [expr {$pt+0.13}]
    column n $xs $nb $n_top [expr {$vss_hi-0.1}]
    column p $xs $p_bot $pt [expr {$vdd_lo+0.1}]
    column n [expr {$gx+0.22}] $nb $n_top $p_bot
    column p [expr {$gx+0.22}] $p_bot $pt $n_top
    gate_head $gx $tg
    via1 [expr {$gx+0.22}] $td
}

# tri-state inverter (stage 1): enable devices on the rail side, input next to the output
proc tristate {gx wn wp tg td} {
    global n_top p_bot en_lo enb_hi
    inverter $gx $wn $wp $tg $td 2
    set ge [expr {$gx-0.4}]
    r poly [expr {$ge-0.075}] $en_lo [expr {$ge+0.075}] [expr {$n_top+0.13}]
    r poly [expr {$ge-0.075}] [expr {$p_bot-0.13}] [expr {$ge+0.075}] $enb_hi
}

# res_high_po 1p41, l = 0.52 (a 0.36 um body, the least that passes poly.1a), heads as the kit's generator draws them
proc resistor {xc yc} {
    r xpolycontact [expr {$xc-0.705}] [expr {$yc+0.18}] [expr {$xc+0.705}] [expr {$yc+2.34}]
    r xpolycontact [expr {$xc-0.705}] [expr {$yc-2.34}] [expr {$xc+0.705}] [expr {$yc-0.18}]
    r ppolyres [expr {$xc-0.705}] [expr {$yc-0.18}] [expr {$xc+0.705}] [expr {$yc+0.18}]
    r viali [expr {$xc-0.625}] [expr {$yc+0.265}] [expr {$xc+0.625}] [expr {$yc+2.25}]
    r viali [expr {$xc-0.625}] [expr {$yc-2.25}] [expr {$xc+0.625}] [expr {$yc-0.265}]
    r metal1 [expr {$xc-0.655}] [expr {$yc+0.205}] [expr {$xc+0.655}] [expr {$yc+2.31}]
    r metal1 [expr {$xc-0.655}] [expr {$yc-2.31}] [expr {$xc+0.655}] [expr {$yc-0.205}]
}
# m1 joining two heads' pads (top: side 1, bottom: side -1)
proc bridge {x1 x2 yc side} {
    if {$side > 0} {
        r metal1 $x1 [expr {$yc+0.205}] $x2 [expr {$yc+2.31}]
    } else {
        r metal1 $x1 [expr {$yc-2.31}] $x2 [expr {$yc-0.205}]
    }
}

proc tile_x {t} { global xoff pitch; return [expr {$xoff + ($t-1)*$pitch}] }
# boundary b lies between tiles b and b+1; R_b rides t_hi when b is even
proc track_r {b} { global t_lo t_hi; return [expr {$b % 2 == 0 ? $t_hi : $t_lo}] }
proc track_f {b} { global t_lo t_hi; return [expr {$b % 2 == 0 ? $t_lo : $t_hi}] }

set gx_f 1.5            ;# device places in a tile
set gx_r 2.9
set gx_cb 4.3
set gx_ca 5.7

# rails, tap rows, well
set x_lo 0.0
set x_hi [expr {[tile_x [expr {$ntile+1}]] + 1.0}]
r nwell $x_lo $well_lo $x_hi $well_hi
r psubdiff [expr {$x_lo+0.3}] $tap_lo [expr {$x_hi-0.3}] $tap_hi
r psubdiffcont [expr {$x_lo+0.42}] [expr {$tap_lo+0.065}] [expr {$x_hi-0.42}] [expr {$tap_hi-0.065}]
r locali [expr {$x_lo+0.34}] [expr {$tap_lo+0.065}] [expr {$x_hi-0.34}] [expr {$tap_hi-0.065}]
r viali [expr {$x_lo+0.42}] [expr {$tap_lo+0.065}] [expr {$x_hi-0.42}] [expr {$tap_hi-0.065}]
r metal1 $x_lo $vss_lo $x_hi $vss_hi
r nsubdiff [expr {$x_lo+0.3}] $ntap_lo [expr {$x_hi-0.3}] $ntap_hi
r nsubdiffcont [expr {$x_lo+0.42}] [expr {$ntap_lo+0.065}] [expr {$x_hi-0.42}] [expr {$ntap_hi-0.065}]
r locali [expr {$x_lo+0.34}] [expr {$ntap_lo+0.065}] [expr {$x_hi-0.34}] [expr {$ntap_hi-0.065}]
r viali [expr {$x_lo+0.42}] [expr {$ntap_lo+0.065}] [expr {$x_hi-0.42}] [expr {$ntap_hi-0.065}]
r metal1 $x_lo $vdd_lo $x_hi $vdd_hi

# stages
for {set t 1} {$t <= $ntile} {incr t} {
    set x0 [tile_x $t]
    set ta [track_r [expr {$t-1}]]
    set tb [track_f [expr {$t-1}]]
    if {$t == 1} {
        # stack of two at 2x a plain stage: a plain stage's delay
        tristate [expr {$x0+$gx_f}] 2.1 4.2 $ta $ta
        tristate [expr {$x0+$gx_r}] 2.1 4.2 $tb $tb
    } else {
        # minimum length, pmos 2x nmos
        inverter [expr {$x0+$gx_f}] 1.05 2.1 $ta $ta
        inverter [expr {$x0+$gx_r}] 1.05 2.1 $tb $tb
    }
    # coupling pair, 0.4x a stage
    inverter [expr {$x0+$gx_cb}] 0.42 0.84 $tb $ta
    inverter [expr {$x0+$gx_ca}] 0.42 0.84 $ta $tb

    # ladders, serpentine: p above the wells, n below
    for {set i 0} {$i < 4} {incr i} {
        resistor [expr {$x0+0.945+1.89*$i}] $yc_p
        resistor [expr {$x0+0.945+1.89*$i}] $yc_n
    }
    bridge [expr {$x0+1.6}] [expr {$x0+2.18}] $yc_p 1
    bridge [expr {$x0+5.38}] [expr {$x0+5.96}] $yc_p 1
    bridge [expr {$x0+3.49}] [expr {$x0+4.07}] $yc_p -1
    bridge [expr {$x0+1.6}] [expr {$x0+2.18}] $yc_n -1
    bridge [expr {$x0+5.38}] [expr {$x0+5.96}] $yc_n -1
    bridge [expr {$x0+3.49}] [expr {$x0+4.07}] $yc_n 1

    # taps to the edges: p0, p1, p2 up, n0, n1, n2 down
    foreach i {1 2 3} {
        set x [expr {$x0+1.89*$i}]
        set yp [expr {$i == 2 ? $yc_p-1.25 : $yc_p+1.25}]
        set yn [expr {$i == 2 ? $yc_n+1.25 : $yc_n-1.25}]
        via1 $x $yp
        r metal2 [expr {$x-0.13}] [expr {$yp-0.16}] [expr {$x+0.13}] $y_top
        via1 $x $yn
        r metal2 [expr {$x-0.13}] 0.0 [expr {$x+0.13}] [expr {$yn+0.16}]
    }
}

# stage nodes at the boundaries: ladder heads joined, spines down to the tracks, taps to the edges
for {set b 0} {$b <= $ntile} {incr b} {
    set xb [tile_x [expr {$b+1}]]
    bridge [expr {$xb-0.7}] [expr {$xb+0.7}] $yc_p -1
    bridge [expr {$xb-0.7}] [expr {$xb+0.7}] $yc_n 1

    # R spine
    set xs [expr {$xb-0.4}]
    set yh [expr {$yc_p-2.0}]
    via1 $xs $yh
    via2 $xs [expr {$yh+0.5}]
    r metal2 [expr {$xs-0.13}] [expr {$yh-0.16}] [expr {$xb+0.13}] [expr {$yh+0.64}]
    r metal3 [expr {$xs-0.2}] [expr {[track_r $b]-0.165}] [expr {$xs+0.2}] [expr {$yh+0.665}]
    via2 $xs [track_r $b]

    # F spine
    set xs [expr {$xb+0.4}]
    set yh [expr {$yc_n+2.0}]
    via1 $xs $yh
    via2 $xs [expr {$yh-0.5}]
    r metal2 [expr {$xb-0.13}] [expr {$yh-0.64}] [expr {$xs+0.13}] [expr {$yh+0.16}]
    r metal3 [expr {$xs-0.2}] [expr {$yh-0.665}] [expr {$xs+0.2}] [expr {[track_f $b]+0.165}]
    via2 $xs [track_f $b]

    # stage-node taps (none at the start)
    if {$b > 0} {
        set yp [expr {$yc_p-1.25}]
        via1 $xb $yp
        r metal2 [expr {$xb-0.13}] [expr {$yp-0.16}] [expr {$xb+0.13}] $y_top
        set yn [expr {$yc_n+1.25}]
        via1 $xb $yn
        r metal2 [expr {$xb-0.13}] 0.0 [expr {$xb+0.13}] [expr {$yn+0.16}]
    }

    # track runs: from the producing drain to the consuming gate, or to the spines at the ends
    set xr1 [expr {$b == 0 ? $xb-0.6 : [tile_x $b]+$gx_r+0.09}]
    set xr2 [expr {$b == $ntile ? $xb-0.2 : $xb+$gx_f-0.12}]
    set xf1 [expr {$b == 0 ? $xb+0.2 : [tile_x $b]+$gx_f+0.09}]
    set xf2 [expr {$b == $ntile ? $xb+0.6 : $xb+$gx_r-0.12}]
    set ty [track_r $b]
    r metal2 $xr1 [expr {$ty-0.16}] $xr2 [expr {$ty+0.16}]
    set ty [track_f $b]
    r metal2 $xf1 [expr {$ty-0.16}] $xf2 [expr {$ty+0.16}]
}

# enable inverter: en in on the left, enb out on a poly line over stage 1's pmos
set ge 1.6
set x1 [tile_x 1]
r ndiff [expr {$ge-0.365}] [expr {$n_top-0.42}] [expr {$ge+0.365}] $n_top
r pdiff [expr {$ge-0.365}] $p_bot [expr {$ge+0.365}] [expr {$p_bot+0.84}]
r poly [expr {$ge-0.075}] $en_lo [expr {$ge+0.075}] [expr {$p_bot+0.84+0.13}]
column n [expr {$ge-0.22}] [expr {$n_top-0.42}] $n_top [expr {$vss_hi-0.1}]
column p [expr {$ge-0.22}] $p_bot [expr {$p_bot+0.84}] [expr {$vdd_lo+0.1}]
column n [expr {$ge+0.22}] [expr {$n_top-0.42}] $n_top $p_bot
column p [expr {$ge+0.22}] $p_bot [expr {$p_bot+0.84}] [expr {$enb_lo-0.73}]
gate_head $ge $t_lo
r metal2 0.0 [expr {$t_lo-0.16}] [expr {$ge-0.12}] [expr {$t_lo+0.16}]
set xe [expr {$ge+0.22}]
set ye [expr {$enb_lo-0.89}]
r poly [expr {$xe-0.165}] [expr {$ye-0.165}] [expr {$xe+0.165}] [expr {$ye+0.165}]
r polycont [expr {$xe-0.085}] [expr {$ye-0.085}] [expr {$xe+0.085}] [expr {$ye+0.085}]
r locali [expr {$xe-0.165}] [expr {$ye-0.085}] [expr {$xe+0.165}] [expr {$ye+0.085}]
r viali [expr {$xe-0.085}] [expr {$ye-0.085}] [expr {$xe+0.085}] [expr {$ye+0.085}]
r metal1 [expr {$xe-0.115}] [expr {$ye-0.145}] [expr {$xe+0.115}] [expr {$ye+0.145}]
r poly [expr {$xe-0.075}] $ye [expr {$xe+0.075}] $enb_hi
r poly [expr {$xe-0.075}] $enb_lo [expr {$x1+$gx_r-0.4+0.075}] $enb_hi
r poly [expr {$ge-0.075}] $en_lo [expr {$x1+$gx_r-0.4+0.075}] $en_hi

# paint, base layers before contacts
foreach layer {nwell ndiff pdiff psubdiff nsubdiff poly ppolyres xpolycontact locali metal1 metal2 metal3
               ndiffc pdiffc psubdiffcont nsubdiffcont polycont viali via1 via2} {
    if {![info exists rects($layer)]} continue
    foreach b $rects($layer) {
        box values {*}$b
        paint $layer
    }
}

# ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name center $layer
    port $name make $index
}
set idx 1
set xs [expr {$x1-0.4}]
pin start metal3 [expr {$xs-0.2}] [expr {$t_hi}] [expr {$xs+0.2}] [expr {$t_hi+0.1}] $idx; incr idx
set xs [expr {$x1+0.4}]
pin startb metal3 [expr {$xs-0.2}] [expr {$t_lo}] [expr {$xs+0.2}] [expr {$t_lo+0.1}] $idx; incr idx
pin en metal2 0.0 [expr {$t_lo-0.16}] 0.3 [expr {$t_lo+0.16}] $idx; incr idx
for {set k 0} {$k < 32} {incr k} {
    set x [expr {[tile_x 2] + 1.89*($k+1)}]
    pin tp$k metal2 [expr {$x-0.13}] [expr {$y_top-0.3}] [expr {$x+0.13}] $y_top $idx; incr idx
}
for {set k 0} {$k < 32} {incr k} {
    set x [expr {[tile_x 2] + 1.89*($k+1)}]
    pin tn$k metal2 [expr {$x-0.13}] 0.0 [expr {$x+0.13}] 0.3 $idx; incr idx
}
pin vdd metal1 $x_lo $vdd_lo [expr {$x_lo+0.5}] $vdd_hi $idx; incr idx
pin vss metal1 $x_lo $vss_lo [expr {$x_lo+0.5}] $vss_hi $idx; incr idx

select top cell
gds write $out/tdc_line.gds
save $out/tdc_line
puts "tdc_line: [box values]"
quit -noprompt
