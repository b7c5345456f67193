* ----------------------------------------------------------------------------
* bipolar_core.spice  1:5 biased npn13G2 pair and replica
* ----------------------------------------------------------------------------
.subckt bipolar_core vdda vssa pbias ve1 ve5 ve5r

* unit sources, 40 um2 each for matching
xm1  ve1  pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5a ve5  pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5b ve5  pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5c ve5  pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5d ve5  pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5e ve5  pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* replica for precharge
xr5a ve5r pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr5b ve5r pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr5c ve5r pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr5d ve5r pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr5e ve5r pbias vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sensing transistors, three equal units a branch
* The kit draws each instance's emitter area mismatch at 10 %, whatever its
* Nx, so only separate units average it. Three reached the margin on
* temperature error, and a fourth bought nothing more.
xq1a  ve1  ve1  vssa vssa npn13G2 Nx=1 selft=0
xq1b  ve1  ve1  vssa vssa npn13G2 Nx=1 selft=0
xq1c  ve1  ve1  vssa vssa npn13G2 Nx=1 selft=0
xq5a  ve5  ve5  vssa vssa npn13G2 Nx=1 selft=0
xq5b  ve5  ve5  vssa vssa npn13G2 Nx=1 selft=0
xq5c  ve5  ve5  vssa vssa npn13G2 Nx=1 selft=0
xq5ra ve5r ve5r vssa vssa npn13G2 Nx=1 selft=0
xq5rb ve5r ve5r vssa vssa npn13G2 Nx=1 selft=0
xq5rc ve5r ve5r vssa vssa npn13G2 Nx=1 selft=0

.ends bipolar_core
