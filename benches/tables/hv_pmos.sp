gm/ID table deck for sg13_hv_pmos: VGS swept at a fixed |VDS|, source and bulk at 0
* Run by simtrode.tables, which rewrites the .lib section and .temp for each corner
* and reads gm_table.txt. It also runs by hand: ngspice -b benches/tables/hv_pmos.sp
* Operating-point values come from the PSP instance inside the kit subcircuit
* (@n.xmK.nsg13_hv_pmos[...]): ids, gm, gds, cgg (total gate capacitance, overlaps included), vdss.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vds_abs=0.6 w_um=4
vg g 0 0
vd1 d1 0 {-vds_abs}
xm1 d1 g 0 0 sg13_hv_pmos w={w_um*1u} l=0.45u
vd2 d2 0 {-vds_abs}
xm2 d2 g 0 0 sg13_hv_pmos w={w_um*1u} l=1u
vd3 d3 0 {-vds_abs}
xm3 d3 g 0 0 sg13_hv_pmos w={w_um*1u} l=2u
vd4 d4 0 {-vds_abs}
xm4 d4 g 0 0 sg13_hv_pmos w={w_um*1u} l=4u
.control
save @n.xm1.nsg13_hv_pmos[ids] @n.xm1.nsg13_hv_pmos[gm] @n.xm1.nsg13_hv_pmos[gds] @n.xm1.nsg13_hv_pmos[cgg] @n.xm1.nsg13_hv_pmos[vdss] @n.xm2.nsg13_hv_pmos[ids] @n.xm2.nsg13_hv_pmos[gm] @n.xm2.nsg13_hv_pmos[gds] @n.xm2.nsg13_hv_pmos[cgg] @n.xm2.nsg13_hv_pmos[vdss] @n.xm3.nsg13_hv_pmos[ids] @n.xm3.nsg13_hv_pmos[gm] @n.xm3.nsg13_hv_pmos[gds] @n.xm3.nsg13_hv_pmos[cgg] @n.xm3.nsg13_hv_pmos[vdss] @n.xm4.nsg13_hv_pmos[ids] @n.xm4.nsg13_hv_pmos[gm] @n.xm4.nsg13_hv_pmos[gds] @n.xm4.nsg13_hv_pmos[cgg] @n.xm4.nsg13_hv_pmos[vdss]
dc vg 0 -3.3 -0.01
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata gm_table.txt @n.xm1.nsg13_hv_pmos[ids] @n.xm1.nsg13_hv_pmos[gm] @n.xm1.nsg13_hv_pmos[gds] @n.xm1.nsg13_hv_pmos[cgg] @n.xm1.nsg13_hv_pmos[vdss] @n.xm2.nsg13_hv_pmos[ids] @n.xm2.nsg13_hv_pmos[gm] @n.xm2.nsg13_hv_pmos[gds] @n.xm2.nsg13_hv_pmos[cgg] @n.xm2.nsg13_hv_pmos[vdss] @n.xm3.nsg13_hv_pmos[ids] @n.xm3.nsg13_hv_pmos[gm] @n.xm3.nsg13_hv_pmos[gds] @n.xm3.nsg13_hv_pmos[cgg] @n.xm3.nsg13_hv_pmos[vdss] @n.xm4.nsg13_hv_pmos[ids] @n.xm4.nsg13_hv_pmos[gm] @n.xm4.nsg13_hv_pmos[gds] @n.xm4.nsg13_hv_pmos[cgg] @n.xm4.nsg13_hv_pmos[vdss]
.endc
.end
