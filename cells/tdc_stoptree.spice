* ----------------------------------------------------------------------------
* tdc_stoptree.spice    STOP clock tree, 1-2-4-16 inverters
* ----------------------------------------------------------------------------
* Four inverting levels, so every leaf rises with inp. Skew between leaves
* comes from the branch, group and leaf drivers. They use 0.2 um channels
* and are written as multi-finger devices. The kit then draws one mismatch
* for all fingers of a device, which overstates the skew of wide drivers.

.subckt tdc_stoptree inp inn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ vdd vss

* ----------------------------------------------------------------------------
* Trunk driver
* ----------------------------------------------------------------------------
* Common to all leaves, so its mismatch only moves the insertion delay.
XMPT    trunk inp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  $ 2.5 times the NMOS, threshold near vdd/2
XMNT    trunk inp vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ falling trunk edge into about 140 fF

XCT trunk vss cparasitic c=12f  $ trunk, 80 um

* ----------------------------------------------------------------------------
* Branch drivers
* ----------------------------------------------------------------------------

* branch 0
XMPB0   branch0 trunk vdd vdd sg13_lv_pmos w=18u l=0.2u ng=6  $ rising edge into two group drivers
XMNB0   branch0 trunk vss vss sg13_lv_nmos w=7.02u l=0.2u ng=6  $ threshold near vdd/2 with the PMOS

* branch 1
XMPB1   branch1 trunk vdd vdd sg13_lv_pmos w=18u l=0.2u ng=6  $ matches branch 0
XMNB1   branch1 trunk vss vss sg13_lv_nmos w=7.02u l=0.2u ng=6  $ matches branch 0

XCB0 branch0 vss cparasitic c=6f  $ branch, 40 um
XCB1 branch1 vss cparasitic c=6f  $ branch, 40 um

* ----------------------------------------------------------------------------
* Group drivers, four leaves each
* ----------------------------------------------------------------------------

* group 0
XMPG0   group0 branch0 vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4  $ precharge edge
XMNG0   group0 branch0 vss vss sg13_lv_nmos w=8u l=0.2u ng=4  $ falling edge into four leaves, wide for a small threshold offset

* group 1
XMPG1   group1 branch0 vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4  $ matches group 0
XMNG1   group1 branch0 vss vss sg13_lv_nmos w=8u l=0.2u ng=4  $ matches group 0

* group 2
XMPG2   group2 branch1 vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4  $ matches group 0
XMNG2   group2 branch1 vss vss sg13_lv_nmos w=8u l=0.2u ng=4  $ matches group 0

* group 3
XMPG3   group3 branch1 vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4  $ matches group 0
XMNG3   group3 branch1 vss vss sg13_lv_nmos w=8u l=0.2u ng=4  $ matches group 0

XCG0 group0 vss cparasitic c=3f  $ group, 20 um
XCG1 group1 vss cparasitic c=3f  $ group, 20 um
XCG2 group2 vss cparasitic c=3f  $ group, 20 um
XCG3 group3 vss cparasitic c=3f  $ group, 20 um

* ----------------------------------------------------------------------------
* Leaf drivers, one sampler clock each
* ----------------------------------------------------------------------------

XMPL0   ck0 group0 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ rising clock edge into 6.5 fF, under 40 ps at ss_cold
XMNL0   ck0 group0 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ precharge edge
XMPL1   ck1 group0 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL1   ck1 group0 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL2   ck2 group0 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL2   ck2 group0 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL3   ck3 group0 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL3   ck3 group0 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL4   ck4 group1 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL4   ck4 group1 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL5   ck5 group1 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL5   ck5 group1 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL6   ck6 group1 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL6   ck6 group1 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL7   ck7 group1 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL7   ck7 group1 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL8   ck8 group2 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL8   ck8 group2 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL9   ck9 group2 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL9   ck9 group2 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL10  ck10 group2 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL10  ck10 group2 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL11  ck11 group2 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL11  ck11 group2 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL12  ck12 group3 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL12  ck12 group3 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL13  ck13 group3 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL13  ck13 group3 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL14  ck14 group3 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL14  ck14 group3 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0
XMPL15  ck15 group3 vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2  $ matches leaf 0
XMNL15  ck15 group3 vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2  $ matches leaf 0

XCL0  ck0  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL1  ck1  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL2  ck2  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL3  ck3  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL4  ck4  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL5  ck5  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL6  ck6  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL7  ck7  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL8  ck8  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL9  ck9  vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL10 ck10 vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL11 ck11 vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL12 ck12 vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL13 ck13 vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL14 ck14 vss cparasitic c=1.5f  $ leaf wire, 10 um
XCL15 ck15 vss cparasitic c=1.5f  $ leaf wire, 10 um

* ----------------------------------------------------------------------------
* Dummy load on inn
* ----------------------------------------------------------------------------
* A copy of the trunk driver with its trunk and two branch-driver inputs,
* so that the STOP buffer sees the same load on both outputs.
XMPD    dummy_trunk inn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  $ same input load as the trunk driver
XMND    dummy_trunk inn vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ same input load as the trunk driver

* dummy branch 0
XMPDB0  dummy_branch0 dummy_trunk vdd vdd sg13_lv_pmos w=18u l=0.2u ng=6  $ copy of a branch driver
XMNDB0  dummy_branch0 dummy_trunk vss vss sg13_lv_nmos w=7.02u l=0.2u ng=6  $ copy of a branch driver

* dummy branch 1
XMPDB1  dummy_branch1 dummy_trunk vdd vdd sg13_lv_pmos w=18u l=0.2u ng=6  $ copy of a branch driver
XMNDB1  dummy_branch1 dummy_trunk vss vss sg13_lv_nmos w=7.02u l=0.2u ng=6  $ copy of a branch driver

XCDT  dummy_trunk   vss cparasitic c=12f  $ as the trunk
XCDB0 dummy_branch0 vss cparasitic c=6f   $ as a branch
XCDB1 dummy_branch1 vss cparasitic c=6f   $ as a branch

.ends tdc_stoptree
