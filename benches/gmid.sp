gm/ID characterization of sg13_lv_nmos and sg13_lv_pmos
* Runs in a folder that holds the kit's .spiceinit and a corner.inc with the
* corner's .lib section and .temp, both written by sizing/gmid_run.py.
* Devices 1 to 6 have L = 0.13, 0.25, 0.5, 1, 2 and 0.75 um, all W = 5 um.
* Each sweep runs at |VDS| = 0.3 V and 0.6 V.

.include corner.inc
.param vds = 0.6
.param vsup = 1.2

* nmos, source and body at 0
vgn gn 0 0
vdn1 dn1 0 {vds}
vdn2 dn2 0 {vds}
vdn3 dn3 0 {vds}
vdn4 dn4 0 {vds}
vdn5 dn5 0 {vds}
vdn6 dn6 0 {vds}
xn1 dn1 gn 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
xn2 dn2 gn 0 0 sg13_lv_nmos w=5u l=0.25u ng=1
xn3 dn3 gn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
xn4 dn4 gn 0 0 sg13_lv_nmos w=5u l=1u ng=1
xn5 dn5 gn 0 0 sg13_lv_nmos w=5u l=2u ng=1
xn6 dn6 gn 0 0 sg13_lv_nmos w=5u l=0.75u ng=1

* pmos, source and body at vsup
vsp sp 0 {vsup}
vgp sp gp 0
vdp1 sp dp1 {vds}
vdp2 sp dp2 {vds}
vdp3 sp dp3 {vds}
vdp4 sp dp4 {vds}
vdp5 sp dp5 {vds}
vdp6 sp dp6 {vds}
xp1 dp1 gp sp sp sg13_lv_pmos w=5u l=0.13u ng=1
xp2 dp2 gp sp sp sg13_lv_pmos w=5u l=0.25u ng=1
xp3 dp3 gp sp sp sg13_lv_pmos w=5u l=0.5u ng=1
xp4 dp4 gp sp sp sg13_lv_pmos w=5u l=1u ng=1
xp5 dp5 gp sp sp sg13_lv_pmos w=5u l=2u ng=1
xp6 dp6 gp sp sp sg13_lv_pmos w=5u l=0.75u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* saves are lost at reset, so they follow it
foreach vd 0.3 0.6
alterparam vds=$vd
reset
save gn gp sp
foreach dev n p
  foreach k 1 2 3 4 5 6
    save @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[ids]
    save @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[gm]
    save @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[gds]
    save @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[cgg]
  end
end
dc vgn 0.05 1.2 0.01
let vgs = v(gn)
foreach k 1 2 3 4 5 6
  let id = abs(@n.xn{$k}.nsg13_lv_nmos[ids])
  let gm = @n.xn{$k}.nsg13_lv_nmos[gm]
  let gds = @n.xn{$k}.nsg13_lv_nmos[gds]
  let cgg = @n.xn{$k}.nsg13_lv_nmos[cgg]
  let gm_id = gm / id
  let gm_gds = gm / gds
  let ft = gm / (2 * pi * cgg)
  let id_w = id / 5
  wrdata nmos_{$k}_vds{$vd}.txt vgs id gm_id gm_gds ft id_w
end

dc vgp 0.05 1.2 0.01
let vgs = v(sp) - v(gp)
foreach k 1 2 3 4 5 6
  let id = abs(@n.xp{$k}.nsg13_lv_pmos[ids])
  let gm = @n.xp{$k}.nsg13_lv_pmos[gm]
  let gds = @n.xp{$k}.nsg13_lv_pmos[gds]
  let cgg = @n.xp{$k}.nsg13_lv_pmos[cgg]
  let gm_id = gm / id
  let gm_gds = gm / gds
  let ft = gm / (2 * pi * cgg)
  let id_w = id / 5
  wrdata pmos_{$k}_vds{$vd}.txt vgs id gm_id gm_gds ft id_w
end
end
quit
.endc
.end
