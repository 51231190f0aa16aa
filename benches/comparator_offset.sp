comparator offset bench: trip point of fire against vref_cmp
* ------------------------------------------------------------------
* comparator_offset.sp  trip point of the comparator, DC
* ------------------------------------------------------------------

.include $ROOT/circuits/comparator.sp

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Ibias    pb       0        1u
Xpb      pb       pb       vdd      vdd    sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u

Rhalf1   vdd      half     100k
Rhalf2   half     0        100k

* ------------------------------------------------------------------
* inputs through the impedance of their sources
* ------------------------------------------------------------------
Vref     ref      0        0.35
Rref     ref      vref_cmp 20k
Vin      in       0        0.35
Rin      in       aout     20k

Xdut     vdd 0 pb aout vref_cmp fire comparator
Xload    set      fire     0        0      sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Rset     vdd      set      100k

.options method=gear reltol=1e-4

.control
set num_threads=1
dc Vin 0.45 0.25 -0.1m
meas dc trip find v(in) when v(fire)=v(half) cross=1
let offset_mv = (trip - 0.35) * 1000
echo "offset_mv = $&offset_mv"
.endc

.end
