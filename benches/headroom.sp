* headroom: least Vds - Vdsat of the Q-enhancement tails at 1.14 V and the trimmed codes

.include lna_fixture.spice

* SOURCE AT REST
vs sp sn dc 0
rs_p rf_p sp 25
rs_n sn rf_n 25

* TAIL REPLICA
* An always-on tail device biased at the operating point of XT0P or XT0N, so that the
* model's own saturation voltage can be read whatever the instance names in the netlist.
* Its size is XT0P's and XT0N's: 51.52 um in 16 fingers at l = 0.13 um, the eight always-on units of 6.44 um.
vrd rd 0 dc 0.3
vrg rg 0 dc 0.5
vrs rs 0 dc 0.1
xreplica rd rg rs 0 sg13_lv_nmos w=51.52u l=0.13u ng=16

.control
option numdgt=12
alterparam vdd = 1.14
reset
op
let drain_p = v(xdut.xcore.xqenh.s_p)
let drain_n = v(xdut.xcore.xqenh.s_n)
let source_p = v(xdut.xcore.xqenh.a0p)
let source_n = v(xdut.xcore.xqenh.a0n)
let gate = v(xdut.xcore.vb_tail)
set drain_p = "$&drain_p"
set drain_n = "$&drain_n"
set source_p = "$&source_p"
set source_n = "$&source_n"
set gate = "$&gate"

* replica at the p-side operating point, then at the n side
* Each op starts a new plot, so the values are carried in shell variables.
alter vrd dc = $drain_p
alter vrg dc = $gate
alter vrs dc = $source_p
op
let vdsat = @n.xreplica.nsg13_lv_nmos[vdss]
set vdsat_p = "$&vdsat"
alter vrd dc = $drain_n
alter vrs dc = $source_n
op
let vdsat = @n.xreplica.nsg13_lv_nmos[vdss]
set vdsat_n = "$&vdsat"

echo "drain_p = $drain_p" > headroom.txt
echo "drain_n = $drain_n" >> headroom.txt
echo "source_p = $source_p" >> headroom.txt
echo "source_n = $source_n" >> headroom.txt
echo "gate = $gate" >> headroom.txt
echo "vdsat_p = $vdsat_p" >> headroom.txt
echo "vdsat_n = $vdsat_n" >> headroom.txt
.endc
