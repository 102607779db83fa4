* bias_tb.sp : bias block, awake and power-down at one corner

* --------------------------------------------------------------------------
* Supplies and power-down
* --------------------------------------------------------------------------

vdd      vdd     0  {vdd}
vdd_ref  vdd_ref 0  {vdd}
vdd_load vdd_ld  0  {vdd}
vmeas    vdd     vdd_bias 0

* PD high to 5 us, awake to 45 us, then power-down again
vpd  pd_src  0  pwl(0 {vdd} 5u {vdd} 5.002u 0 45u 0 45.002u {vdd})
ven  en_src  0  pwl(0 0 5u 0 5.002u {vdd} 45u {vdd} 45.002u 0)
rpd  enb_src enb 1k
ren  en_src  en  1k
epd  enb_src 0   pd_src 0 1

* --------------------------------------------------------------------------
* IBIAS from a kit PMOS mirror
* --------------------------------------------------------------------------

* The reference branch has its own supply, so I(vdd) + I(IBIAS) is the
* supply current of the block alone.
iref  pgate 0 1u
xpref pgate pgate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xpout ibias_src pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vmeas_ibias ibias_src ibias 0

* --------------------------------------------------------------------------
* Block and loads
* --------------------------------------------------------------------------

xbias ibias en enb vref vcm ibo ibp vdd_bias 0 bias

* ibo and ibp pull from PMOS diodes as in their receiving blocks
vmeas_ibo vdd_ld ibo_ld 0
xpibo ibo ibo ibo_ld ibo_ld sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vmeas_ibp vdd_ld ibp_ld 0
xpibp ibp ibp ibp_ld ibp_ld sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* pseudo_res bias replica and CMFB gate loads
cvref vref 0 50f
cvcm  vcm  0 100f

.save v(vref) v(vcm) v(xbias.srep) v(vdd) i(vmeas) i(vmeas_ibias) i(vmeas_ibo) i(vmeas_ibp)
.tran 20n 60u

.control
run

* Awake
meas tran vref_v      avg v(vref)                         from=35u to=44u
meas tran vcm_v       avg v(vcm)                          from=35u to=44u
meas tran vdd_v       avg v(vdd)                          from=35u to=44u
meas tran srep_v      avg v(xbias.srep)                   from=35u to=44u
meas tran ibo_a       avg i(vmeas_ibo)                    from=35u to=44u
meas tran ibp_a       avg i(vmeas_ibp)                    from=35u to=44u
meas tran ivdd_a      avg i(vmeas)                        from=35u to=44u
meas tran iin_a       avg i(vmeas_ibias)                  from=35u to=44u
meas tran vref_up     when v(vref)=vref_v*0.99 rise=1
meas tran vcm_up      when v(vcm)=vcm_v*0.99 rise=1

* Power-down
meas tran vref_pd     max v(vref)                         from=55u to=60u
meas tran vcm_pd      max v(vcm)                          from=55u to=60u
meas tran ipdvdd_a    avg i(vmeas)                        from=55u to=60u
meas tran ipdin_a     avg i(vmeas_ibias)                  from=55u to=60u
meas tran ipdo_a      avg i(vmeas_ibo)                    from=55u to=60u

let idd_ua       = (ivdd_a + iin_a) * 1e6
let ipd_na       = (ipdvdd_a + ipdin_a) * 1e9
let ibo_ua       = ibo_a * 1e6
let ibp_ua       = ibp_a * 1e6
let vcm_err_mv   = (vcm_v - vdd_v / 2) * 1e3
let tail_room_v  = vdd_v - srep_v
let wake_vref_us = (vref_up - 5u) * 1e6
let wake_vcm_us  = (vcm_up - 5u) * 1e6
let ibias_pd_na  = ipdin_a * 1e9
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "ibo_ua = $&ibo_ua"
echo "ibp_ua = $&ibp_ua"
echo "vref = $&vref_v"
echo "tail_room_v = $&tail_room_v"
echo "vcm_err_mv = $&vcm_err_mv"
echo "wake_vref_us = $&wake_vref_us"
echo "wake_vcm_us = $&wake_vcm_us"
echo "ibias_pd_na = $&ibias_pd_na"
echo "vref_pd = $&vref_pd"
echo "vcm_pd = $&vcm_pd"
.endc

.end
