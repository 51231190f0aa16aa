# ------------------------------------------------------------------
# fbamp.tcl  layout of the two-gear load-bias feedback amplifier
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rows.tcl]

# ---------------------------------------------------------------- sizes
# W and L in um of one drawn unit. The pair and the mirror are drawn as
# two units a side, in ABBA order.
set tail      {1.0 8.0}
set pair      {4.0 0.5}
set mirror    {0.5 4.0}
set small_p   {0.5 0.13}
set small_n   {0.3 0.13}

# MIM sides, and rppd W, L and straight segments
set comp      {38.0 38.0}
set deg_side  {0.5 144 4}
set deg_mid   {0.5 1154 32}
set zero      {0.5 10 2}

proc unit {name type size drain gate source} {
    return [list mos $name $type {*}$size $drain $gate $source]
}

rows::load_passives fbamp [list cmim:[join $comp :]]
load fbamp

# ---------------------------------------------------------------- PMOS
# The long tails need well ties between them for the latch-up distance.
rows::row tails pmos [list \
    {tap vdd} \
    [unit dummy_t1 sg13_lv_pmos $tail vdd vdd vdd] \
    [unit tail_a   sg13_lv_pmos $tail src_a pb vdd] \
    {tap vdd} \
    [unit tail_r   sg13_lv_pmos $tail src_r pb vdd] \
    [unit dummy_t2 sg13_lv_pmos $tail vdd vdd vdd] \
    {tap vdd}]

rows::row pair pmos [list \
    {tap vdd} \
    [unit dummy_p1 sg13_lv_pmos $pair vdd vdd vdd] \
    [unit in_a1    sg13_lv_pmos $pair mirror aout src_a] \
    [unit in_r1    sg13_lv_pmos $pair vload vref_fb src_r] \
    [unit in_r2    sg13_lv_pmos $pair vload vref_fb src_r] \
    [unit in_a2    sg13_lv_pmos $pair mirror aout src_a] \
    [unit dummy_p2 sg13_lv_pmos $pair vdd vdd vdd] \
    {space 0.4} \
    [unit gear     sg13_lv_pmos $small_p mid_a preset_n mid_r] \
    [unit pre_ip   sg13_lv_pmos $small_p preset_n preset vdd] \
    {tap vdd}]

# ---------------------------------------------------------------- NMOS
rows::row mirror nmos [list \
    {tap vss} \
    [unit dummy_m1 sg13_lv_nmos $mirror vss vss vss] \
    [unit mir_d1   sg13_lv_nmos $mirror mirror mirror vss] \
    [unit mir_o1   sg13_lv_nmos $mirror vload mirror vss] \
    [unit mir_o2   sg13_lv_nmos $mirror vload mirror vss] \
    [unit mir_d2   sg13_lv_nmos $mirror mirror mirror vss] \
    [unit dummy_m2 sg13_lv_nmos $mirror vss vss vss] \
    {space 0.4} \
    [unit pre_in   sg13_lv_nmos $small_n preset_n preset vss] \
    {tap vss}]

# ---------------------------------------------------------------- passives
# Top plate on vload, as in the schematic. The side resistors of the
# degeneration sit in mirror image about the middle one.
rows::row compensation passive [list \
    [list cap comp {*}$comp vload zero]]

rows::row degeneration passive [list \
    [list res deg_a {*}$deg_side src_a mid_a] \
    {space 1.0} \
    [list res deg_m {*}$deg_mid mid_a mid_r] \
    {space 1.0} \
    [list res deg_r {*}$deg_side src_r mid_r] \
    {space 1.0} \
    [list res zero {*}$zero zero vdd]]

rows::build fbamp {vdd vss pb aout vref_fb preset vload}

# ---------------------------------------------------------------- output
gds write fbamp.gds
quit -noprompt
