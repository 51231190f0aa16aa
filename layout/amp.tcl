# ------------------------------------------------------------------
# amp.tcl  layout of the cascoded main amplifier and its replica
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rows.tcl]

# ---------------------------------------------------------------- sizes
# W and L in um of one drawn unit. A schematic device of several
# fingers or of a multiple width is drawn as that many units.
set mirror    {4.0 0.26}
set cascode   {4.0 0.13}
set cascode_b {1.0 0.13}
set rep_sw    {5.0 0.13}
set load_f    {3.6 1.0}
set load_b    {1.5 1.0}
set load_v    {2.0 2.0}
set gate_p    {3.0 2.0}
set cascode_p {2.0 2.0}
set diode_c   {0.3 8.0}
set bypass    {2.0 0.13}
set bypass_d  {1.0 0.13}
set bypass_rb {1.0 0.13}
set switch    {0.5 0.13}
set small_p   {0.5 0.13}
set small_n   {0.3 0.13}
set sleep_n   {5.0 0.26}

# MIM sides, and rppd W, L and straight segments
set coupling  {25.8 25.8}
set filter_c  {18.0 18.0}
set cas_cap   {8.2 8.2}
set gate_res  {1.0 55.2 2}
set filter_r  {0.5 385 14}
set load_r    {0.5 1920 48}

proc unit {name type size drain gate source} {
    return [list mos $name $type {*}$size $drain $gate $source]
}

proc copies {name count type size drain gate source} {
    set list {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend list [unit $name$k $type $size $drain $gate $source]
    }
    return $list
}

rows::load_passives amp [list cmim:[join $coupling :] cmim:[join $filter_c :] cmim:[join $cas_cap :]]
load amp

# ---------------------------------------------------------------- PMOS
# Fixed load and its replica copy about their bias diode, then the
# trimmed load beside its copy.
rows::row loads_f pmos [list \
    {tap vdd} \
    [unit dummy_pf1 sg13_lv_pmos $load_f vdd vdd vdd] \
    [unit load_f    sg13_lv_pmos $load_f aout pload_f vdd] \
    [unit lb_p      sg13_lv_pmos $load_b pload pload vdd] \
    [unit r_lf      sg13_lv_pmos $load_f vload pload rep_s] \
    [unit dummy_pf2 sg13_lv_pmos $load_f vdd vdd vdd] \
    {tap vdd}]

rows::row loads_v pmos [list \
    {tap vdd} \
    [unit dummy_pv1 sg13_lv_pmos $load_v vdd vdd vdd] \
    [unit load_v    sg13_lv_pmos $load_v aout vload vdd] \
    [unit r_lv      sg13_lv_pmos $load_v vload vload rep_s] \
    [unit cb_p      sg13_lv_pmos $cascode_p vcas pb vdd] \
    [unit dummy_pv2 sg13_lv_pmos $load_v vdd vdd vdd] \
    {tap vdd} \
    [unit dummy_pg1 sg13_lv_pmos $gate_p vdd vdd vdd] \
    [unit gb_p      sg13_lv_pmos $gate_p gbias pb vdd] \
    {*}[copies bst_p 3 sg13_lv_pmos $gate_p gbias pboost vdd] \
    [unit dummy_pg2 sg13_lv_pmos $gate_p vdd vdd vdd] \
    {tap vdd}]

rows::row switches_p pmos [list \
    {tap vdd} \
    [unit dummy_ps1 sg13_lv_pmos $rep_sw vdd vdd vdd] \
    {*}[copies r_sp 8 sg13_lv_pmos $rep_sw rep_s replica_n vdd] \
    [unit dummy_ps2 sg13_lv_pmos $rep_sw vdd vdd vdd] \
    {space 0.4} \
    [unit bg_p      sg13_lv_pmos $small_p pboost replica_n pb] \
    [unit bg_off    sg13_lv_pmos $small_p pboost replica vdd] \
    [unit rep_ip    sg13_lv_pmos $small_p replica_n replica vdd] \
    [unit en_p      sg13_lv_pmos $small_p en_n en_bias vdd] \
    [unit byp_pp    sg13_lv_pmos $switch pload_f hold_n pload] \
    [unit hold_ip   sg13_lv_pmos $small_p hold_n hold vdd] \
    {tap vdd}]

# ---------------------------------------------------------------- NMOS
# gbias diode at the centre. Input and replica input units lie in mirror
# image about it; the load-bias copy and the booster sit beside it.
set nets [dict create in {x gate vss} r_in {rep_x gbias rep_g} bst_n {boost_n gbias vss}]
set count [dict create in 0 r_in 0 bst_n 0]
set left {}
set right {}
foreach group {in r_in bst_n r_in in} {
    dict incr count $group
    lappend right [unit $group[dict get $count $group] sg13_lv_nmos $mirror {*}[dict get $nets $group]]
    if {$group eq "bst_n"} continue
    dict incr count $group
    set left [linsert $left 0 [unit $group[dict get $count $group] sg13_lv_nmos $mirror {*}[dict get $nets $group]]]
}
set left [linsert $left 2 [unit bst_n2 sg13_lv_nmos $mirror boost_n gbias vss]]
rows::row mirror nmos [list \
    {tap vss} \
    [unit dummy_n1 sg13_lv_nmos $mirror vss vss vss] \
    {*}$left \
    [unit lb_n     sg13_lv_nmos $mirror lb_x gbias vss] \
    [unit gb_n     sg13_lv_nmos $mirror gbias gbias vss] \
    [unit bst_n3   sg13_lv_nmos $mirror boost_n gbias vss] \
    {*}$right \
    [unit dummy_n2 sg13_lv_nmos $mirror vss vss vss] \
    {tap vss}]

rows::row cascodes nmos [list \
    {tap vss} \
    [unit dummy_c1 sg13_lv_nmos $cascode vss vss vss] \
    [unit cas      sg13_lv_nmos $cascode aout vcas x] \
    [unit r_cas    sg13_lv_nmos $cascode vload vcas rep_x] \
    [unit dummy_c2 sg13_lv_nmos $cascode vss vss vss] \
    [unit bst_ns   sg13_lv_nmos $cascode gbias replica boost_n] \
    [unit dummy_c3 sg13_lv_nmos $cascode vss vss vss] \
    {space 0.4} \
    [unit lb_c     sg13_lv_nmos $cascode_b pload vcas lb_x] \
    [unit byp_g    sg13_lv_nmos $bypass gfilt replica gbias] \
    [unit byp_d    sg13_lv_nmos $bypass_d gfilt replica_n gfilt] \
    [unit byp_rb   sg13_lv_nmos $bypass_rb gate replica gfilt] \
    [unit bg_n     sg13_lv_nmos $switch pboost replica pb] \
    [unit byp_pn   sg13_lv_nmos $switch pload_f hold pload] \
    {tap vss}]

rows::row switches_n nmos [list \
    {tap vss} \
    [unit dummy_s1 sg13_lv_nmos $rep_sw vss vss vss] \
    {*}[copies r_sn 8 sg13_lv_nmos $rep_sw rep_g replica vss] \
    [unit dummy_s2 sg13_lv_nmos $rep_sw vss vss vss] \
    {space 0.4} \
    [unit rep_in   sg13_lv_nmos $small_n replica_n replica vss] \
    [unit en_n     sg13_lv_nmos $small_n en_n en_bias vss] \
    [unit hold_in  sg13_lv_nmos $small_n hold_n hold vss] \
    [unit off_g    sg13_lv_nmos $small_n gfilt en_n vss] \
    {*}[copies off_vl 2 sg13_lv_nmos $sleep_n vload en_n vss] \
    [unit cb_n     sg13_lv_nmos $diode_c vcas vcas vss] \
    {tap vss}]

# ---------------------------------------------------------------- passives
# Top plate first, as in the schematic.
rows::row caps passive [list \
    [list cap cc {*}$coupling gate det] \
    {space 1.0} \
    [list cap cf {*}$filter_c gfilt vss] \
    {space 1.0} \
    [list cap cp {*}$filter_c pload_f vdd]]

rows::row filter passive [list \
    [list cap ccas {*}$cas_cap vcas vss] \
    {space 1.0} \
    [list res rb {*}$gate_res gate gfilt] \
    {space 1.0} \
    [list res rf {*}$filter_r gfilt gbias] \
    {space 1.0} \
    [list res rp {*}$load_r pload_f pload]]

rows::build amp {vdd vss det nb pb vload vref_fb replica preset aout en_bias hold}

# ---------------------------------------------------------------- output
gds write amp.gds
quit -noprompt
