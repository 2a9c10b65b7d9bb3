# PORTS
set ports {INP INN LOP LON VCP VCN IB EN OC TRK RSTH VDD VSS}

# NMOS UNITS
# name, model, drain, gate, source, finger width, length, fingers, in placement order along the lower row.
# Split devices keep their schematic name with a suffix, and DUMMY units are tied to the rail.
set nmos {
    {XINVENN    nfet_01v8  en_b     EN       VSS      0.42   0.15  1}
    {XNDTRKN1   nfet_01v8  trk_b    TRK      ndtrk_m  0.84   0.15  1}
    {XNDTRKN2   nfet_01v8  ndtrk_m  EN       VSS      0.84   0.15  1}
    {XINVTRKN   nfet_01v8  trk_on   trk_b    VSS      0.42   0.15  1}
    {XNDRSTN1   nfet_01v8  rst_b    RSTH     ndrst_m  0.84   0.15  1}
    {XNDRSTN2   nfet_01v8  ndrst_m  EN       VSS      0.84   0.15  1}
    {XINVRSTN   nfet_01v8  rst      rst_b    VSS      0.42   0.15  1}
    {XNRSNSN1   nfet_01v8  sns_idle OC       VSS      0.42   0.15  1}
    {XNRSNSN2   nfet_01v8  sns_idle RSTH     VSS      0.42   0.15  1}
    {XINVSNS1N  nfet_01v8  sns_req  sns_idle VSS      0.42   0.15  1}
    {XNDSNSN1   nfet_01v8  sns_b    sns_req  ndsns_m  0.84   0.15  1}
    {XNDSNSN2   nfet_01v8  ndsns_m  EN       VSS      0.84   0.15  1}
    {XINVSNS2N  nfet_01v8  sns      sns_b    VSS      0.42   0.15  1}
    {XNDSHN1    nfet_01v8  sh_b0    OC       ndsh_m   0.84   0.15  1}
    {XNDSHN2    nfet_01v8  ndsh_m   EN       VSS      0.84   0.15  1}
    {XINVSH1N   nfet_01v8  sh_d1    sh_b0    VSS      0.42   1     1}
    {XINVSH2N   nfet_01v8  sh_b     sh_d1    VSS      0.42   1     1}
    {XINVSH3N   nfet_01v8  sh       sh_b     VSS      0.42   0.15  1}
    {XMIB       nfet_01v8  IB       IB       VSS      4      1     1}
    {XMIBOFF    nfet_01v8  IB       en_b     VSS      0.42   0.15  1}
    {XMTAIL     nfet_01v8  VSS      IB       tail     4      1     10}
    {XMPDS      nfet_01v8  pbias    IB       VSS      4      1     1}
    {XMPRS      nfet_01v8  pref     IB       VSS      4      1     1}
    {XMBPCS     nfet_01v8  vbpc     IB       VSS      4      1     1}
    {XMBNC      nfet_01v8  vbnc     vbnc     VSS      0.5    2     1}
    {XMBNCOFF   nfet_01v8  vbnc     en_b     VSS      0.42   0.15  1}
    {XMREFEN    nfet_01v8  rbot     EN       VSS      2      0.15  1}
    {XMREFIEN   nfet_01v8  rbi      EN       VSS      2      0.15  1}
    {XMSHN1     nfet_01v8_lvt gp       sh       gn       5      0.15  1}
    {XMSHN2     nfet_01v8_lvt gn       sh       gp       5      0.15  1}
    {XMPCHPN    nfet_01v8_lvt gp       rst      vcmb     1      0.15  1}
    {XMPCHNN    nfet_01v8_lvt gn       rst      vcmb     1      0.15  1}
    {DUMMY      nfet_01v8  VSS      VSS      VSS      5      0.5   1}
    {XMINP_0    nfet_01v8  tail     gp       dp       5      0.5   2}
    {XMINN_0    nfet_01v8  tail     gn       dn       5      0.5   2}
    {XMINN_1    nfet_01v8  tail     gn       dn       5      0.5   2}
    {XMINP_1    nfet_01v8  tail     gp       dp       5      0.5   2}
    {XMINP_2    nfet_01v8  tail     gp       dp       5      0.5   2}
    {XMINN_2    nfet_01v8  tail     gn       dn       5      0.5   2}
    {XMINN_3    nfet_01v8  tail     gn       dn       5      0.5   2}
    {XMINP_3    nfet_01v8  tail     gp       dp       5      0.5   2}
    {DUMMY      nfet_01v8  VSS      VSS      VSS      5      0.5   1}
    {DUMMY      nfet_01v8_lvt VSS      VSS      VSS      2      0.5   1}
    {XMQ1_0     nfet_01v8_lvt fn       LOP      dp       2      0.5   1}
    {XMQ2_0     nfet_01v8_lvt fp       LOP      dn       2      0.5   1}
    {XMQ3_0     nfet_01v8_lvt fp       LON      dp       2      0.5   1}
    {XMQ4_0     nfet_01v8_lvt fn       LON      dn       2      0.5   1}
    {XMQ4_1     nfet_01v8_lvt fn       LON      dn       2      0.5   1}
    {XMQ3_1     nfet_01v8_lvt fp       LON      dp       2      0.5   1}
    {XMQ2_1     nfet_01v8_lvt fp       LOP      dn       2      0.5   1}
    {XMQ1_1     nfet_01v8_lvt fn       LOP      dp       2      0.5   1}
    {DUMMY      nfet_01v8_lvt VSS      VSS      VSS      2      0.5   1}
    {XMNCP      nfet_01v8  yp       vbnc     nbp      4      0.5   1}
    {XMNCN      nfet_01v8  yn       vbnc     nbn      4      0.5   1}
    {XMLCP      nfet_01v8  nbp      vnlg     VSS      6.6    1     1}
    {XMLCN      nfet_01v8  nbn      vnlg     VSS      6.6    1     1}
    {XMCTA      nfet_01v8  cta      IB       VSS      1.2    1     1}
    {XMCTB      nfet_01v8  ctb      IB       VSS      1.2    1     1}
    {XMCA1      nfet_01v8_lvt cmd      yp       cta      1      2     1}
    {XMCA2      nfet_01v8_lvt VDD      vref     cta      1      2     1}
    {XMCB2      nfet_01v8_lvt VDD      vref     ctb      1      2     1}
    {XMCB1      nfet_01v8_lvt cmd      yn       ctb      1      2     1}
    {XMVNL      nfet_01v8  vnl      vnl      VSS      3      1     1}
    {XMVNLOFF   nfet_01v8  vnl      en_b     VSS      0.42   0.15  1}
    {XMS1N      nfet_01v8_lvt s1p      sns      c1p      0.42   0.15  1}
    {XMS2N      nfet_01v8_lvt s1n      sns      c1n      0.42   0.15  1}
    {XM1        nfet_01v8  fp       c1pg     ssp      2      1     1}
    {XM2        nfet_01v8  fn       c1ng     ssn      2      1     1}
    {XMSTP      nfet_01v8  ssp      IB       VSS      2      1     1}
    {XMSTN      nfet_01v8  ssn      IB       VSS      2      1     1}
    {XMRYN      nfet_01v8_lvt yp       rst      yn       1      0.15  1}
    {XMTRPN     nfet_01v8  ytp      trk_on   VCP      4      0.15  1}
    {XMTRNN     nfet_01v8  ytn      trk_on   VCN      4      0.15  1}
    {XMRHPN     nfet_01v8  VCP      rst      vcmb     2      0.15  1}
    {XMRHNN     nfet_01v8  VCN      rst      vcmb     2      0.15  1}
    {XMOTS      nfet_01v8  ots      rst      otx      2      0.15  1}
    {XMOT       nfet_01v8  VSS      IB       otx      4      1     2}
    {XMOA       nfet_01v8_lvt oda      vref     ots      4      1     1}
    {XMOB       nfet_01v8_lvt odb      vcmf     ots      4      1     1}
    {XMOMN      nfet_01v8  omn      omn      VSS      2      1     1}
    {XMODN      nfet_01v8  VSS      omn      vcmb     2      1     10}
}

# PMOS UNITS
set pmos {
    {XINVENP    pfet_01v8  en_b     EN       VDD      0.84   0.15  1}
    {XNDTRKP1   pfet_01v8  trk_b    TRK      VDD      0.84   0.15  1}
    {XNDTRKP2   pfet_01v8  trk_b    EN       VDD      0.84   0.15  1}
    {XINVTRKP   pfet_01v8  trk_on   trk_b    VDD      0.84   0.15  1}
    {XNDRSTP1   pfet_01v8  rst_b    RSTH     VDD      0.84   0.15  1}
    {XNDRSTP2   pfet_01v8  rst_b    EN       VDD      0.84   0.15  1}
    {XINVRSTP   pfet_01v8  rst      rst_b    VDD      0.84   0.15  1}
    {XNRSNSP1   pfet_01v8  nrsns_m  OC       VDD      1.68   0.15  1}
    {XNRSNSP2   pfet_01v8  sns_idle RSTH     nrsns_m  1.68   0.15  1}
    {XINVSNS1P  pfet_01v8  sns_req  sns_idle VDD      0.84   0.15  1}
    {XNDSNSP1   pfet_01v8  sns_b    sns_req  VDD      0.84   0.15  1}
    {XNDSNSP2   pfet_01v8  sns_b    EN       VDD      0.84   0.15  1}
    {XINVSNS2P  pfet_01v8  sns      sns_b    VDD      0.84   0.15  1}
    {XNDSHP1    pfet_01v8  sh_b0    OC       VDD      0.84   0.15  1}
    {XNDSHP2    pfet_01v8  sh_b0    EN       VDD      0.84   0.15  1}
    {XINVSH1P   pfet_01v8  sh_d1    sh_b0    VDD      0.84   1     1}
    {XINVSH2P   pfet_01v8  sh_b     sh_d1    VDD      0.84   1     1}
    {XINVSH3P   pfet_01v8  sh       sh_b     VDD      0.84   0.15  1}
    {XMPD       pfet_01v8  VDD      pbias    pbias    4      1     4}
    {XMPR       pfet_01v8  pref     pref     VDD      3      0.5   2}
    {XMPROFF    pfet_01v8  pref     EN       VDD      0.42   0.15  1}
    {XMPDOFF    pfet_01v8  pbias    EN       VDD      0.42   0.15  1}
    {XMBPC      pfet_01v8  vbps     vbpc     vbpc     4.8    1     10}
    {XMBPCOFF   pfet_01v8  vbpc     EN       VDD      0.42   0.15  1}
    {XMBNCS     pfet_01v8  vbnc     pref     VDD      3      0.5   2}
    {XMSHP1     pfet_01v8_lvt gp       sh_b     gn       5      0.35  1}
    {XMSHP2     pfet_01v8_lvt gn       sh_b     gp       5      0.35  1}
    {XMPCHPP    pfet_01v8_lvt gp       rst_b    vcmb     1      0.35  1}
    {XMPCHNP    pfet_01v8_lvt gn       rst_b    vcmb     1      0.35  1}
    {DUMMY      pfet_01v8  VDD      VDD      VDD      10     1     1}
    {XMFP_0     pfet_01v8  VDD      pbias    fp       10     1     6}
    {XMFN_0     pfet_01v8  VDD      pbias    fn       10     1     6}
    {XMFN_1     pfet_01v8  VDD      pbias    fn       10     1     6}
    {XMFP_1     pfet_01v8  VDD      pbias    fp       10     1     6}
    {DUMMY      pfet_01v8  VDD      VDD      VDD      10     1     1}
    {DUMMY      pfet_01v8  VDD      VDD      VDD      4.8    1     1}
    {XMPCP_0    pfet_01v8  fp       vbpc     yp       4.8    1     10}
    {XMPCN_0    pfet_01v8  fn       vbpc     yn       4.8    1     10}
    {XMPCN_1    pfet_01v8  fn       vbpc     yn       4.8    1     10}
    {XMPCP_1    pfet_01v8  fp       vbpc     yp       4.8    1     10}
    {DUMMY      pfet_01v8  VDD      VDD      VDD      4.8    1     1}
    {XMCMD      pfet_01v8  cmd      cmd      VDD      1      0.2   1}
    {XMCMM      pfet_01v8  vnl      cmd      VDD      3      0.2   1}
    {XMS1P      pfet_01v8_lvt s1p      sns_b    c1p      0.42   0.35  1}
    {XMS2P      pfet_01v8_lvt s1n      sns_b    c1n      0.42   0.35  1}
    {XMRYP      pfet_01v8_lvt yp       rst_b    yn       2      0.35  1}
    {XMTRPP     pfet_01v8_lvt ytp      trk_b    VCP      4.5    0.35  4}
    {XMTRNP     pfet_01v8_lvt ytn      trk_b    VCN      4.5    0.35  4}
    {XMRHPP     pfet_01v8_lvt VCP      rst_b    vcmb     4      0.35  1}
    {XMRHNP     pfet_01v8_lvt VCN      rst_b    vcmb     4      0.35  1}
    {XMODA      pfet_01v8_lvt oda      oda      VDD      2      0.5   1}
    {XMODB      pfet_01v8_lvt odb      odb      VDD      2      0.5   1}
    {XMOUP      pfet_01v8_lvt VDD      oda      vcmb     2      0.5   10}
    {XMOMB      pfet_01v8_lvt omn      odb      VDD      2      0.5   1}
}

# RESISTORS
# name, first end, second end, width, length, segments
set resistors {
    {XRCMB    vnl      vnlg     0.69  1      1}
    {XRBPC    VDD      vbps     0.35  26     1}
    {XRU01    VDD      rt1      0.35  14     1}
    {XRU02    rt1      rt2      0.35  14     1}
    {XRU03    rt2      rt3      0.35  14     1}
    {XRU04    rt3      rt4      0.35  14     1}
    {XRU05    rt4      vref     0.35  14     1}
    {XRU06    vref     rb1      0.35  14     1}
    {XRU07    rb1      rb2      0.35  14     1}
    {XRU08    rb2      rb3      0.35  14     1}
    {XRU09    rb3      rb4      0.35  14     1}
    {XRU10    rb4      rb5      0.35  14     1}
    {XRU11    rb5      rb6      0.35  14     1}
    {XRU12    rb6      rb7      0.35  14     1}
    {XRU13    rb7      rbot     0.35  14     1}
    {XRIT     VDD      vrefi    0.35  70     4}
    {XRIB     vrefi    rbi      0.35  112    4}
    {XRLPP    xp       gp       0.35  12     1}
    {XRLPN    xn       gn       0.35  12     1}
    {XRBP     gp       vrefi    0.35  98     4}
    {XRBN     gn       vrefi    0.35  98     4}
    {XRS1     yp       s1p      0.35  100    4}
    {XRS2     yn       s1n      0.35  100    4}
    {XROCP    c1p      c1pg     0.69  1      1}
    {XROCN    c1n      c1ng     0.69  1      1}
    {XRDEG    ssp      ssn      0.35  60     2}
    {XRFP     yp       ytp      0.35  80     4}
    {XRFN     yn       ytn      0.35  80     4}
    {XRRST    vcmb     vcmf     0.69  1      1}
}

# CAPACITORS
# name, top plate, bottom plate, w, l
set capacitors {
    {XCCP  xp   INP  27  27}
    {XCCN  xn   INN  27  27}
    {XCOP  yp   VSS  16  16}
    {XCON  yn   VSS  16  16}
}

# name, first net, second net, unit w, unit l, dummy width, strap offset
# Four units of each net make the schematic's capacitor (CH is 42 x 42, C1 and C2 are 16 x 16).
set arrays {
    {CH   VCP  VCN  21  21  5 2.5}
    {C12  c1p  c1n  8   8   3 1.8}
}

# DRAWING HELPERS
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format "%.3fum" [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1 {x y} {
    centred m1 $x $y 0.26 0.36
    centred m2 $x $y 0.26 0.36
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.28 0.38
    centred m3 $x $y 0.38 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.42 0.32
    centred m4 $x $y 0.33 0.33
    centred via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    centred m5 $x $y 1.6 1.6
    centred via4 $x $y 1.18 1.18
}

# DEVICE CELLS
# Each distinct size is drawn once by the kit's generator into a cell of its own.
proc device_cell {model parameters} {
    set name [string map {. p} "${model}_[join [dict values $parameters] _]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set merged [dict merge [sky130::sky130_fd_pr__${model}_defaults] $parameters]
        sky130::sky130_fd_pr__${model}_draw $merged
    }
    return $name
}

proc place {cell x y} {
    load $::target -silent
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# RISERS
# A riser is an m3 line from a pin to its net's m4 track in the channel.
# Lower-row risers sit on even columns and upper-row ones on odd columns, so they never meet.
set risers {}
proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

proc column {x parity} {
    set index [expr {int(ceil(($x - 0.8 * $parity) / 1.6 - 1e-6))}]
    return [grid [expr {$index * 1.6 + 0.8 * $parity}]]
}

# MOS UNITS
# Drains are joined above the unit and sources below it, and the gate leaves on its left side.
# The gate, drain and source risers take three columns of the row's parity, 1.6 um apart.
proc mos_geometry {model w l nf} {
    if {$nf == 1} {
        set half [expr {$l / 2.0}]
    } else {
        set half [expr {ceil(max($l, 0.185) / 2.0 / 0.005 - 1e-6) * 0.005}]
    }
    set pitch [expr {2 * $half + 0.29}]
    set polycont [expr {[string match p* $model] ? 0.32 : 0.275}]
    return [list $pitch $polycont]
}

proc mos_extent {model w l nf} {
    lassign [mos_geometry $model $w $l $nf] pitch polycont
    return [expr {$w / 2.0 + $polycont + 0.115 + 0.35 + 0.38}]
}

proc mos_unit {model drain gate source w l nf xg cy xnext direction} {
    lassign [mos_geometry $model $w $l $nf] pitch polycont
    set cell [device_cell $model [list w $w l $l nf $nf guard 0]]
    set xc0 [expr {$xg + 0.5}]
    set cx [expr {$xc0 + $nf * $pitch / 2.0}]
    place $cell $cx $cy

    set top [expr {$cy + $w / 2.0 + $polycont}]
    set bottom [expr {$cy - $w / 2.0 - $polycont}]
    set padhalf [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set xlast [expr {$cx + ($nf - 1) * $pitch / 2.0}]

    # gate strap
    rect m1 [expr {$xg - 0.115}] [expr {$top - 0.115}] [expr {$xlast + $padhalf}] [expr {$top + 0.115}]
    rect m1 [expr {$xg - 0.115}] [expr {$bottom - 0.115}] [expr {$xlast + $padhalf}] [expr {$bottom + 0.115}]
    rect m1 [expr {$xg - 0.115}] [expr {$bottom - 0.115}] [expr {$xg + 0.115}] [expr {$top + 0.115}]
    via1 $xg $cy
    set ygate [expr {$cy + 0.5 * $direction}]
    rect m2 [expr {$xg - 0.13}] $cy [expr {$xg + 0.13}] $ygate
    via2 $xg $ygate
    riser $gate $xg $ygate

    # drain and source bars
    set yup [expr {$top + 0.115 + 0.35 + 0.19}]
    set ydown [expr {$bottom - 0.115 - 0.35 - 0.19}]
    for {set contact 0} {$contact <= $nf} {incr contact} {
        set x [expr {$xc0 + $contact * $pitch}]
        via1 $x $cy
        set ybar [expr {$contact % 2 == 0 ? $yup : $ydown}]
        rect m2 [expr {$x - 0.13}] $cy [expr {$x + 0.13}] $ybar
    }
    rect m2 [expr {$xg - 0.3}] [expr {$yup - 0.19}] [expr {$xnext - 0.5}] [expr {$yup + 0.19}]
    rect m2 [expr {$xg - 0.3}] [expr {$ydown - 0.19}] [expr {$xnext - 0.5}] [expr {$ydown + 0.19}]
    via2 [expr {$xg + 1.6}] $yup
    via2 [expr {$xg + 3.2}] $ydown
    riser $drain [expr {$xg + 1.6}] $yup
    riser $source [expr {$xg + 3.2}] $ydown
}

proc mos_section {units xstart cy parity direction} {
    set xg [column [expr {$xstart + 3.2}] $parity]
    foreach unit $units {
        lassign $unit name model drain gate source w l nf
        lassign [mos_geometry $model $w $l $nf] pitch
        set xlast [expr {$xg + 0.5 + $nf * $pitch}]
        set xnext [column [expr {max($xg + 4.4, $xlast + 1.0)}] $parity]
        mos_unit $model $drain $gate $source $w $l $nf $xg $cy $xnext $direction
        set xg $xnext
    }
    return $xg
}

# TAPS
proc tap_strip {kind net x1 x2 y parity} {
    set diffusion [expr {$kind eq "nwell" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "nwell" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y - 0.115}] [expr {$x2 - 0.04}] [expr {$y + 0.115}]
    set x [column [expr {$x1 + 0.4}] $parity]
    via1 $x $y
    via2 $x $y
    riser $net $x $y
}

# RESISTORS
# Segments stand in a row with their first ends on top. A chain of an odd number of segments
# ends at a bottom pad, whose riser steps aside onto the free column beside the segment.
proc resistor_section {resistors xstart ytop} {
    set x [column [expr {$xstart + 1.6}] 0]
    foreach resistor $resistors {
        lassign $resistor name first second width length segments
        set piece [expr {$length / double($segments)}]
        set model [format "res_high_po_%s" [string map {. p} [format %.2f $width]]]
        set cell [device_cell $model [list l $piece guard 0]]
        set cy [grid [expr {$ytop - $piece / 2.0 - 1.0}]]
        set ybottom [expr {$cy - $piece / 2.0 - 1.0}]
        set xs {}
        for {set k 0} {$k < $segments} {incr k} {
            place $cell $x $cy
            lappend xs $x
            set x [grid [expr {$x + 3.2}]]
        }
        for {set k 0} {$k < $segments - 1} {incr k} {
            set y [expr {$k % 2 == 0 ? $ybottom : $ytop}]
            rect m1 [expr {[lindex $xs $k] - 0.125}] [expr {$y - 0.15}] [expr {[lindex $xs $k+1] + 0.125}] [expr {$y + 0.15}]
        }

        set start [lindex $xs 0]
        via1 $start $ytop
        rect m2 [expr {$start - 0.13}] $ytop [expr {$start + 0.13}] [expr {$ytop + 0.6}]
        via2 $start [expr {$ytop + 0.6}]
        riser $first $start [expr {$ytop + 0.6}]
        set end [lindex $xs end]
        if {$segments % 2 == 0} {
            via1 $end $ytop
            rect m2 [expr {$end - 0.13}] $ytop [expr {$end + 0.13}] [expr {$ytop + 0.6}]
            via2 $end [expr {$ytop + 0.6}]
            riser $second $end [expr {$ytop + 0.6}]
        } else {
            set aside [expr {$end + 1.6}]
            via1 $end $ybottom
            rect m2 [expr {$end - 0.13}] [expr {$ybottom - 0.19}] $aside [expr {$ybottom + 0.19}]
            via2 $aside $ybottom
            riser $second $aside $ybottom
        }
    }
    return $x
}

# CAPACITORS
# Top plates leave through via4 and m5 to a landing under the capacitor, bottom plates through m3.
proc cap_unit {w l x y} {
    place [device_cell cap_mim_m3_1 [list w $w l $l]] $x $y
}

proc cap_landing {net x ybottom ytop} {
    set yfour [expr {$ybottom - 1.6}]
    set ythree [expr {$yfour - 1.2}]
    rect m5 [expr {$x - 0.8}] $yfour [expr {$x + 0.8}] $ytop
    via4 $x $yfour
    rect m4 [expr {$x - 0.3}] $ythree [expr {$x + 0.3}] $yfour
    via3 $x $ythree
    riser $net $x $ythree
}

proc cap_single {cap xstart ybottom} {
    lassign $cap name top bottom w l
    set half [expr {($w + 1.86) / 2.0}]
    set xtop [column [expr {$xstart + $half - 0.73 - 0.8}] 1]
    set cx [grid [expr {$xtop + 0.73}]]
    set cy [grid [expr {$ybottom + $l / 2.0 + 0.2}]]
    cap_unit $w $l $cx $cy
    via4 $xtop $cy
    cap_landing $top $xtop $ybottom $cy
    set xbottom [expr {$xtop + 1.6}]
    rect m3 [expr {$xbottom - 0.21}] [expr {$ybottom - 0.5}] [expr {$xbottom + 0.21}] [expr {$ybottom + 0.3}]
    riser $bottom $xbottom [expr {$ybottom - 0.5}]
    return [expr {$cx + $half + 2.0}]
}

proc cap_dummy {w l x y} {
    cap_unit $w $l $x $y
    set left [expr {-($w + 1.86) / 2.0}]
    set height [expr {min(1.0, $l - 0.39)}]
    rect m4 [expr {$x + $left + $w - 0.3}] [expr {$y - $height / 2.0}] [expr {$x - $left - 0.4}] [expr {$y + $height / 2.0}]
}

# Two nets share a 2 x 4 common-centroid core (ABBA over BAAB) inside a ring of narrow dummies.
proc cap_array {array xstart ybottom} {
    lassign $array name first second w l dummy strap
    set gap 1.0
    set core [expr {$w + 1.86}]
    set side [expr {$dummy + 1.86}]
    set rowheight [expr {$l + 0.4}]
    set ringheight [expr {$dummy + 0.4}]
    set width [expr {2 * $side + 4 * $core + 5 * $gap}]
    set height [expr {2 * $ringheight + 2 * $rowheight + 3 * $gap}]
    set centre [column [expr {$xstart + 4.0 + $width / 2.0}] 1]
    set x0 [grid [expr {$centre - $width / 2.0}]]
    set x1 [grid [expr {$centre + $width / 2.0}]]
    set y1 [grid [expr {$ybottom + $height}]]
    set xfirst [grid [expr {$centre - 1.6 * ceil(($width / 2.0 + 2.5) / 1.6)}]]
    set xsecond [grid [expr {2 * $centre - $xfirst}]]
    rect m3 $x0 $ybottom $x1 $y1

    set xs [list [expr {$x0 + $side / 2.0}]]
    for {set column 0} {$column < 4} {incr column} {
        lappend xs [expr {$x0 + $side + $gap + $core / 2.0 + $column * ($core + $gap)}]
    }
    lappend xs [expr {$x1 - $side / 2.0}]
    set ys [list [expr {$ybottom + $ringheight / 2.0}]]
    for {set row 0} {$row < 2} {incr row} {
        lappend ys [expr {$ybottom + $ringheight + $gap + $rowheight / 2.0 + $row * ($rowheight + $gap)}]
    }
    lappend ys [expr {$y1 - $ringheight / 2.0}]

    set pattern {{A B B A} {B A A B}}
    set ytops {}
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set x [grid [lindex $xs $column]]
            set y [grid [lindex $ys $row]]
            set ringx [expr {$column == 0 || $column == 5}]
            set ringy [expr {$row == 0 || $row == 3}]
            set uw [expr {$ringx ? $dummy : $w}]
            set ul [expr {$ringy ? $dummy : $l}]
            if {$ringx || $ringy} {
                cap_dummy $uw $ul $x $y
                continue
            }
            cap_unit $w $l $x $y
            set letter [lindex $pattern $row-1 $column-1]
            set ystrap [expr {$letter eq "A" ? $y + $strap : $y - $strap}]
            via4 [grid [expr {$x - 0.73}]] $ystrap
            if {$letter eq "A"} {
                rect m5 $xfirst [expr {$ystrap - 0.8}] [expr {$x - 0.73 + 0.8}] [expr {$ystrap + 0.8}]
                lappend ytops $ystrap
            } else {
                rect m5 [expr {$x - 0.73 - 0.8}] [expr {$ystrap - 0.8}] $xsecond [expr {$ystrap + 0.8}]
            }
        }
    }
    set ytop [expr {[tcl::mathfunc::max {*}$ytops] + 0.8}]
    cap_landing $first $xfirst $ybottom $ytop
    cap_landing $second $xsecond $ybottom $ytop
    rect m3 [expr {$centre - 0.21}] [expr {$ybottom - 0.5}] [expr {$centre + 0.21}] [expr {$ybottom + 0.3}]
    riser VSS $centre [expr {$ybottom - 0.5}]
    return [expr {$xsecond + 3.0}]
}

# SET-UP
set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output
drc off
snap internal
set target detmix
load detmix -silent

# LOWER ROW
set depth 0
foreach unit $nmos {
    lassign $unit name model drain gate source w l nf
    set depth [expr {max($depth, [mos_extent $model $w $l $nf])}]
}
set xend [mos_section $nmos 0 0 0 1]
tap_strip psub VSS 0.5 [expr {$xend - 0.5}] [expr {-$depth - 0.8}] 0
resistor_section $resistors [expr {$xend + 1.0}] [expr {$depth - 1.0}]
set lowercount [llength $risers]

# UPPER ROW
# The PMOS row and the capacitors are drawn in a cell of their own, with the channel's top edge
# at y = 0, and placed once the channel's height is known.
set target detmix_upper
load detmix_upper -silent
set pdepth 0
foreach unit $pmos {
    lassign $unit name model drain gate source w l nf
    set pdepth [expr {max($pdepth, [mos_extent $model $w $l $nf])}]
}
set yprow [grid [expr {0.5 + $pdepth}]]
set xend [mos_section $pmos 0 $yprow 1 -1]
set ntap [expr {$yprow + $pdepth + 0.8}]
tap_strip nwell VDD 0.5 [expr {$xend - 0.5}] $ntap 1
rect nwell -0.5 [expr {$yprow - $pdepth + 0.3}] [expr {$xend + 0.5}] [expr {$ntap + 0.6}]
set x [expr {$xend + 2.0}]
foreach array $arrays {
    set x [cap_array $array $x 3.5]
}
foreach cap $capacitors {
    set x [cap_single $cap $x 3.5]
}

# CHANNEL
# Nets are packed onto m4 tracks from the left, a net taking the lowest track that is free over its span.
# A VSS shield runs the length of the channel between every two tracks. Without them the switch drives
# (sns_b, rst, trk_on) ran beside one side of the chopped and held nodes and put 0.28 deg of
# offset into the extracted detmix.
# The hold nets run last, side by side over one span between two shields, so that both plates see
# the same neighbours. Without those shields the VCN track ran beside the reset buffer's floating nodes,
# whose drift in hold charged VCN at 50 pA more than VCP.
set shielded {VCP VCN}
set spans [dict create]
foreach item $risers {
    lassign $item net x y
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set holdlow [tcl::mathfunc::min {*}[lmap net $shielded {lindex [dict get $spans $net] 0}]]
set holdhigh [tcl::mathfunc::max {*}[lmap net $shielded {lindex [dict get $spans $net] 1}]]
foreach net $shielded {
    dict set spans $net [list $holdlow $holdhigh]
}
set nets [lsort -dictionary [dict keys $spans]]
set packed [lmap net $nets {expr {$net in $shielded ? [continue] : [list $net [lindex [dict get $spans $net] 0]]}}]
set ychannel [expr {$depth + 0.8}]
set ends {}
set tracks [dict create]
foreach item [lsort -real -index 1 $packed] {
    lassign [dict get $spans [lindex $item 0]] low high
    set index 0
    while {$index < [llength $ends] && [lindex $ends $index] > $low - 1.6} {
        incr index
    }
    if {$index == [llength $ends]} {
        lappend ends $high
    } else {
        lset ends $index $high
    }
    dict set tracks [lindex $item 0] [grid [expr {$ychannel + 0.5 + 1.6 * $index}]]
}
set shields {}
for {set index 0} {$index < [llength $ends]} {incr index} {
    lappend shields [grid [expr {$ychannel + 1.3 + 1.6 * $index}]]
}
set y [expr {$ychannel + 0.5 + 1.6 * [llength $ends]}]
foreach net $shielded {
    dict set tracks $net [grid $y]
    set y [expr {$y + 0.8}]
}
lappend shields [grid $y]
set ytopchannel [grid [expr {$y + 0.8}]]
set channellow [expr {[tcl::mathfunc::min {*}[lmap item $risers {lindex $item 1}]] - 1.2}]
set channelhigh [expr {[tcl::mathfunc::max {*}[lmap item $risers {lindex $item 1}]] + 1.2}]

load detmix -silent
set target detmix
box values 0 0 0 0
getcell detmix_upper child 0 0 parent 0 [um $ytopchannel]
set shifted {}
foreach item $risers {
    lassign $item net x y
    if {[llength $shifted] >= $lowercount} {
        set y [expr {$y + $ytopchannel}]
    }
    lappend shifted [list $net $x $y]
}

# TRACKS AND RISERS
foreach item $shifted {
    lassign $item net x y
    set ytrack [dict get $tracks $net]
    rect m3 [expr {$x - 0.21}] [expr {min($y, $ytrack) - 0.16}] [expr {$x + 0.21}] [expr {max($y, $ytrack) + 0.16}]
    via3 $x $ytrack
}
foreach net $nets {
    lassign [dict get $spans $net] low high
    set y [dict get $tracks $net]
    rect m4 [expr {$low - 0.4}] [expr {$y - 0.2}] [expr {$high + 0.4}] [expr {$y + 0.2}]
}

# SHIELDS
# Each shield takes a via onto every VSS riser that crosses it, and a shield that none crosses stops the run.
foreach y $shields {
    rect m4 $channellow [expr {$y - 0.2}] $channelhigh [expr {$y + 0.2}]
    set ties 0
    foreach item $shifted {
        lassign $item net x yriser
        set ytrack [dict get $tracks $net]
        if {$net eq "VSS" && $y > min($yriser, $ytrack) && $y < max($yriser, $ytrack)} {
            via3 $x $y
            incr ties
        }
    }
    if {$ties == 0} {
        error "shield at y = $y um crosses no VSS riser"
    }
}

# LABELS
# Every net is labelled on its track, so the extracted netlist keeps the schematic's net names for probes.
foreach net $nets {
    lassign [dict get $spans $net] low high
    set y [dict get $tracks $net]
    box values [um [expr {$low - 0.3}]] [um [expr {$y - 0.1}]] [um [expr {$low - 0.1}]] [um [expr {$y + 0.1}]]
    label $net c m4
    set position [lsearch -exact $ports $net]
    if {$position >= 0} {
        port make [expr {$position + 1}]
    }
}

# OUTPUT
select top cell
puts "detmix bounding box (um): [lmap value [box values] {expr {$value * 0.005}}]"
gds write [file join $output detmix.gds]
quit -noprompt
