* pseudo_res_tb.sp : pseudo-resistor value, clamps, reset, noise and current
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/pseudo_res.spice
.param vdd=1.8
.temp 27

.param vref=0.5 ibias=1u
.csparam vrefc={vref}

* ------------------------------------------------------------------
* awake: vgp forced from the bench, vgn at vref
* ------------------------------------------------------------------
vdda vdda 0 {vdd}
vra  vra  0 {vref}
vgpf agp  0 {vref}
vgnf agn  0 {vref}
vrsa arb  0 {vdd}
iba  aib  0 {ibias}
xa agp agn vra 0 arb aib vdda 0 pseudo_res

* ------------------------------------------------------------------
* reset on, 10 mV across the switches
* ------------------------------------------------------------------
vddr vddr 0 {vdd}
vrr  vrr  0 {vref}
vgpr rgp  0 {vref+10m}
vrsr rrs  0 {vdd}
ibr  rib  0 {ibias}
xr rgp rgn vrr rrs 0 rib vddr 0 pseudo_res

* ------------------------------------------------------------------
* power-down: vref collapsed, reset on, ibp open
* ------------------------------------------------------------------
vddp vddp 0 {vdd}
vrsp prs  0 {vdd}
xp pgp pgn 0 prs 0 pib vddp 0 pseudo_res

* ------------------------------------------------------------------
* noise: Cin on each virtual ground, input on the positive side
* ------------------------------------------------------------------
vddn vddn 0 {vdd}
vrn  vrn  0 {vref}
vrsn nrb  0 {vdd}
ibn  nib  0 {ibias}
vin  nin  0 dc 0 ac 1
xcinp ngp nin sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcinn ngn 0   sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xn ngp ngn vrn 0 nrb nib vddn 0 pseudo_res

.control
set num_threads=1
option reltol=1e-4

* awake and power-down currents
tran 10n 20u
meas tran ia avg i(vdda) from=10u to=20u
meas tran ip avg i(vddp) from=10u to=20u
let idd_ua = -1e6 * ia
let iown_na = -1e9 * ia - 1e9 * 1u
let ipd_na = -1e9 * ip
print idd_ua iown_na ipd_na

* reset on-resistance
op
let ron_rst_kohm = 10m / (-i(vgpr)) / 1000
print ron_rst_kohm

* current out of vgp against its offset from vref
let vlo = vrefc - 0.62
let vhi = vrefc + 0.62
dc vgpf $&vlo $&vhi 2m
let ivgp = -i(vgpf)
let dv = v(agp) - vrefc
meas dc i1 find ivgp when dv=-10m
meas dc i2 find ivgp when dv=10m
meas dc iu6 find ivgp when dv=0.6
meas dc id6 find ivgp when dv=-0.6
meas dc iu4 find ivgp when dv=0.4
meas dc id5 find ivgp when dv=-0.5
let r_gohm = 20m / (i2 - i1) / 1e9
let clamp_up_ua = 1e6 * iu6
let clamp_dn_ua = -1e6 * id6
let clamp_up04_na = 1e9 * iu4
let clamp_dn05_na = -1e9 * id5
print r_gohm clamp_up_ua clamp_dn_ua clamp_up04_na clamp_dn05_na

* clamp onsets at 10 nA and leakage at the edges of the Gm1 window
meas dc von_up find dv when ivgp=10n
meas dc von_dn find dv when ivgp=-10n
meas dc iw_up find ivgp when dv=0.15
meas dc iw_dn find ivgp when dv=-0.15
let clamp_on_up_mv = 1e3 * von_up
let clamp_on_dn_mv = 1e3 * von_dn
let window_up_na = 1e9 * iw_up
let window_dn_na = -1e9 * iw_dn
print clamp_on_up_mv clamp_on_dn_mv window_up_na window_dn_na
let f_hp_hz = 1 / (2 * pi * r_gohm * 1e9 * 4.12p)
print f_hp_hz

* input-referred noise of both pseudo-resistors at 100 kHz
noise v(ngp, ngn) vin lin 3 99k 101k
setplot noise1
let en_nv = 1e9 * inoise_spectrum[1]
print en_nv
.endc
.end
