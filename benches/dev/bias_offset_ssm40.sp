stv_bias OTA offset and dead-state start at ss (mos_ss, hbt_wcs, res_wcs, cap_wcs), -40 C, VCC 1.35 V
* An offset voltage vos in series with the gate of MOA (OTA input on node a) stands for a mismatch of the OTA
* pair; the unit tail current is read 1 us after a start from 0 V (VCC ramping in 10 ns). Then, with vos = 0,
* a start from a state near the dead one (a = b = 0.53 V, pg = 0.77 V, VBIAS = 0.47 V, VCC already up).
* Run from this folder, after `make netlists`, with the kit's .spiceinit beside the deck:
*   sed 's/^XMOA pg a ot VEE/XMOA pg aos ot VEE/; s/^.ends/VOS aos a {vos}\n.ends/' \
*     ../../build/netlist/stv_bias.spice > stv_bias_os.spice
*   PDK=ihp-sg13g2 ngspice -b bias_offset_ssm40.sp
* Prints vos (V, m = milli) and tail_ua for vos = -5, -3, 0, 3, 5 mV, then tail_ua_from_dead.
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.options temp=-40
.param vos=0
.include stv_bias_os.spice
VCC vcc 0 dc 1.35 pwl(0 0 10n 1.35)
xb vcc 0 vbias stv_bias
XQT vcc bt tn 0 npn13G2 Nx=1
VBT vcc bt 0.2
VIT tn tnd 0
XMT tnd vbias 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=1
XMLOAD tl vbias 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=31
VTL tl 0 0.45
.control
set num_threads=1
foreach os -5m -3m 0 3m 5m
  alterparam vos=$os
  reset
  tran 0.5n 1u uic
  let itr = i(vit)[length(i(vit))-1]*1e6
  echo "vos = $os"
  echo "tail_ua = $&itr"
  setplot const
end
alterparam vos=0
reset
alter @VCC[pwl] = [ 0 1.35 1u 1.35 ]
tran 0.5n 1u uic
let itr = i(vit)[length(i(vit))-1]*1e6
echo "tail_ua_from_dead = $&itr"
.endc
.ic v(xb.a)=0.53 v(xb.b)=0.53 v(xb.pg)=0.77 v(vbias)=0.47 v(xb.e)=0.5
.end
