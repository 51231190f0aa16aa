# ------------------------------------------------------------------
# comparator.tcl  layout of the 4:1 PMOS-input comparator
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rows.tcl]

# ---------------------------------------------------------------- sizes
set tail   {2.0 2.0}
set pair   {0.6 0.2}
set load   {0.5 0.5}

proc unit {name type size drain gate source} {
    return [list mos $name $type {*}$size $drain $gate $source]
}

load comparator

# ---------------------------------------------------------------- rows
# Tail units and the output PMOS share the vdd well.
rows::row tail pmos [list \
    {tap vdd} \
    [unit dummy_t1 sg13_lv_pmos $tail vdd vdd vdd] \
    [unit tail1 sg13_lv_pmos $tail source pb vdd] \
    [unit tail2 sg13_lv_pmos $tail source pb vdd] \
    [unit tail3 sg13_lv_pmos $tail source pb vdd] \
    [unit tail4 sg13_lv_pmos $tail source pb vdd] \
    [unit dummy_t2 sg13_lv_pmos $tail vdd vdd vdd] \
    {space 0.4} \
    [unit inv1_p sg13_lv_pmos {0.3 0.3} stage_n stage vdd] \
    [unit inv2_p sg13_lv_pmos {1.0 0.13} fire stage_n vdd] \
    {tap vdd}]

# Pair in its own well on source, the single device at the centre of four.
rows::row pair pmos [list \
    {tap source} \
    [unit dummy_p1 sg13_lv_pmos $pair source source source] \
    [unit in1 sg13_lv_pmos $pair stage aout source] \
    [unit in2 sg13_lv_pmos $pair stage aout source] \
    [unit ref sg13_lv_pmos $pair mirror vref_cmp source] \
    [unit in3 sg13_lv_pmos $pair stage aout source] \
    [unit in4 sg13_lv_pmos $pair stage aout source] \
    [unit dummy_p2 sg13_lv_pmos $pair source source source] \
    {tap source}]

# Mirror with the diode at the centre, then the output NMOS.
rows::row load nmos [list \
    {tap vss} \
    [unit dummy_n1 sg13_lv_nmos $load vss vss vss] \
    [unit load1 sg13_lv_nmos $load stage mirror vss] \
    [unit load2 sg13_lv_nmos $load stage mirror vss] \
    [unit diode sg13_lv_nmos $load mirror mirror vss] \
    [unit load3 sg13_lv_nmos $load stage mirror vss] \
    [unit load4 sg13_lv_nmos $load stage mirror vss] \
    [unit dummy_n2 sg13_lv_nmos $load vss vss vss] \
    {space 0.4} \
    [unit inv1_n sg13_lv_nmos {1.0 0.13} stage_n stage vss] \
    [unit inv2_n sg13_lv_nmos {0.5 0.13} fire stage_n vss] \
    {tap vss}]

rows::build comparator {vdd vss pb aout vref_cmp fire}

# ---------------------------------------------------------------- output
gds write comparator.gds
quit -noprompt
