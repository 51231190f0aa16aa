# ------------------------------------------------------------------
# amp.tcl  layout of the cascoded main amplifier
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rows.tcl]

# ---------------------------------------------------------------- sizes
# W and L in um of one drawn unit; multi-finger devices of the
# schematic are drawn as that many units.
set input     {4.0 0.26}
set gate_p    {3.0 2.0}
set cascode_p {2.0 2.0}
set load_f    {3.6 1.0}
set load_v    {1.0 2.0}
set cascode   {4.0 0.13}
set booster   {4.0 0.13}
set diode_c   {0.3 8.0}
set bypass    {1.0 0.13}
set switch    {0.5 0.13}
set small_p   {0.5 0.13}
set small_n   {0.3 0.13}

# MIM sides, and rppd W, L and straight segments
set coupling  {25.8 25.8}
set filter_c  {26.0 26.0}
set cas_cap   {8.2 8.2}
set gate_res  {1.0 55.2 2}
set filter_r  {0.35 4000 80}

proc unit {name type size drain gate source} {
    return [list mos $name $type {*}$size $drain $gate $source]
}

rows::load_passives [list cmim:[join $coupling :] cmim:[join $filter_c :] cmim:[join $cas_cap :]]
load amp

# ---------------------------------------------------------------- rows
# PMOS on pb: gate bias and its booster between dummies, then the loads.
rows::row pmos pmos [list \
    {tap vdd} \
    [unit dummy_p1 sg13_lv_pmos $gate_p vdd vdd vdd] \
    [unit gb_p     sg13_lv_pmos $gate_p gbias pb vdd] \
    [unit bst_p1   sg13_lv_pmos $gate_p gbias pboost vdd] \
    [unit bst_p2   sg13_lv_pmos $gate_p gbias pboost vdd] \
    [unit bst_p3   sg13_lv_pmos $gate_p gbias pboost vdd] \
    [unit dummy_p2 sg13_lv_pmos $gate_p vdd vdd vdd] \
    [unit cb_p     sg13_lv_pmos $cascode_p vcas pb vdd] \
    [unit load_f   sg13_lv_pmos $load_f aout pb vdd] \
    [unit load_v   sg13_lv_pmos $load_v aout vload vdd] \
    {space 0.4} \
    [unit bg_p     sg13_lv_pmos $small_p pboost preset_n pb] \
    [unit bg_off   sg13_lv_pmos $small_p pboost preset vdd] \
    [unit pre_ip   sg13_lv_pmos $small_p preset_n preset vdd] \
    [unit en_p     sg13_lv_pmos $small_p en_n en_bias vdd] \
    {tap vdd}]

# Input device in four units about the gbias diode, 4:1 in common
# centroid, then the booster diode.
rows::row mirror nmos [list \
    {tap vss} \
    [unit dummy_n1 sg13_lv_nmos $input vss vss vss] \
    [unit in1      sg13_lv_nmos $input x gate vss] \
    [unit in2      sg13_lv_nmos $input x gate vss] \
    [unit gb_n     sg13_lv_nmos $input gbias gbias vss] \
    [unit in3      sg13_lv_nmos $input x gate vss] \
    [unit in4      sg13_lv_nmos $input x gate vss] \
    [unit dummy_n2 sg13_lv_nmos $input vss vss vss] \
    [unit bst_n1   sg13_lv_nmos $input boost_n gbias vss] \
    [unit bst_n2   sg13_lv_nmos $input boost_n gbias vss] \
    [unit bst_n3   sg13_lv_nmos $input boost_n gbias vss] \
    [unit dummy_n3 sg13_lv_nmos $input vss vss vss] \
    {tap vss}]

# Cascode, switches and the cascode bias diode.
rows::row switches nmos [list \
    {tap vss} \
    [unit cas      sg13_lv_nmos $cascode aout vcas x] \
    [unit bst_ns   sg13_lv_nmos $booster gbias preset boost_n] \
    [unit byp_g    sg13_lv_nmos $bypass gfilt preset gbias] \
    [unit byp_d    sg13_lv_nmos $switch gfilt preset_n gfilt] \
    [unit bg_n     sg13_lv_nmos $switch pboost preset pb] \
    [unit pre_in   sg13_lv_nmos $small_n preset_n preset vss] \
    [unit en_n     sg13_lv_nmos $small_n en_n en_bias vss] \
    [unit off_g    sg13_lv_nmos $small_n gfilt en_n vss] \
    [unit cb_n     sg13_lv_nmos $diode_c vcas vcas vss] \
    {tap vss}]

# Capacitors, top plate first as in the schematic.
rows::row caps passive [list \
    [list cap cc   {*}$coupling gate det] \
    {space 1.0} \
    [list cap cf   {*}$filter_c gfilt vss] \
    {space 1.0} \
    [list cap ccas {*}$cas_cap vcas vss]]

rows::row resistors passive [list \
    [list res rb {*}$gate_res gate gfilt] \
    {space 2.0} \
    [list res rf {*}$filter_r gfilt gbias]]

rows::build amp {vdd vss det nb pb vload vref_fb preset aout en_bias}

# ---------------------------------------------------------------- output
gds write amp.gds
quit -noprompt
