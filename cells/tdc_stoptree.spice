* ----------------------------------------------------------------------------
* tdc_stoptree.spice    STOP clock tree, 1-2-4-16 inverters
* ----------------------------------------------------------------------------
* Four inverting levels, so every leaf rises with inp. Skew between leaves
* comes from the branch, group and leaf drivers. They use 0.2 um channels
* and are written as repeated single-finger instances, because the kit
* draws one length error per instance while each drawn finger has its own.

.subckt tdc_stoptree inp inn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ vdd vss

* ----------------------------------------------------------------------------
* Trunk driver
* ----------------------------------------------------------------------------
* Common to all leaves, so its mismatch only moves the insertion delay.
XMPT0 trunk inp vdd vdd sg13_lv_pmos w=5u l=0.13u  $ 2.5 times the NMOS, threshold near vdd/2
XMPT1 trunk inp vdd vdd sg13_lv_pmos w=5u l=0.13u  $ finger 2 of 4
XMPT2 trunk inp vdd vdd sg13_lv_pmos w=5u l=0.13u  $ finger 3 of 4
XMPT3 trunk inp vdd vdd sg13_lv_pmos w=5u l=0.13u  $ finger 4 of 4
XMNT0 trunk inp vss vss sg13_lv_nmos w=2u l=0.13u  $ falling trunk edge into about 140 fF
XMNT1 trunk inp vss vss sg13_lv_nmos w=2u l=0.13u  $ finger 2 of 4
XMNT2 trunk inp vss vss sg13_lv_nmos w=2u l=0.13u  $ finger 3 of 4
XMNT3 trunk inp vss vss sg13_lv_nmos w=2u l=0.13u  $ finger 4 of 4

XCT trunk vss cparasitic c=12f  $ trunk, 80 um

* ----------------------------------------------------------------------------
* Branch drivers
* ----------------------------------------------------------------------------

* branch 0
XMPB0_0 branch0 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ rising edge into two group drivers
XMPB0_1 branch0 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 2 of 6
XMPB0_2 branch0 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 3 of 6
XMPB0_3 branch0 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 4 of 6
XMPB0_4 branch0 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 5 of 6
XMPB0_5 branch0 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 6 of 6
XMNB0_0 branch0 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ threshold near vdd/2 with the PMOS
XMNB0_1 branch0 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 2 of 6
XMNB0_2 branch0 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 3 of 6
XMNB0_3 branch0 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 4 of 6
XMNB0_4 branch0 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 5 of 6
XMNB0_5 branch0 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 6 of 6

* branch 1
XMPB1_0 branch1 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ matches branch 0
XMPB1_1 branch1 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 2 of 6
XMPB1_2 branch1 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 3 of 6
XMPB1_3 branch1 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 4 of 6
XMPB1_4 branch1 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 5 of 6
XMPB1_5 branch1 trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 6 of 6
XMNB1_0 branch1 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ matches branch 0
XMNB1_1 branch1 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 2 of 6
XMNB1_2 branch1 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 3 of 6
XMNB1_3 branch1 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 4 of 6
XMNB1_4 branch1 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 5 of 6
XMNB1_5 branch1 trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 6 of 6

XCB0 branch0 vss cparasitic c=6f  $ branch, 40 um
XCB1 branch1 vss cparasitic c=6f  $ branch, 40 um

* ----------------------------------------------------------------------------
* Group drivers, four leaves each
* ----------------------------------------------------------------------------

* group 0
XMPG0_0 group0 branch0 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ precharge edge
XMPG0_1 group0 branch0 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 2 of 4
XMPG0_2 group0 branch0 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 3 of 4
XMPG0_3 group0 branch0 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 4 of 4
XMNG0_0 group0 branch0 vss vss sg13_lv_nmos w=2u l=0.2u  $ falling edge into four leaves, wide for a small threshold offset
XMNG0_1 group0 branch0 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 2 of 4
XMNG0_2 group0 branch0 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 3 of 4
XMNG0_3 group0 branch0 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 4 of 4

* group 1
XMPG1_0 group1 branch0 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ matches group 0
XMPG1_1 group1 branch0 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 2 of 4
XMPG1_2 group1 branch0 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 3 of 4
XMPG1_3 group1 branch0 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 4 of 4
XMNG1_0 group1 branch0 vss vss sg13_lv_nmos w=2u l=0.2u  $ matches group 0
XMNG1_1 group1 branch0 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 2 of 4
XMNG1_2 group1 branch0 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 3 of 4
XMNG1_3 group1 branch0 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 4 of 4

* group 2
XMPG2_0 group2 branch1 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ matches group 0
XMPG2_1 group2 branch1 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 2 of 4
XMPG2_2 group2 branch1 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 3 of 4
XMPG2_3 group2 branch1 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 4 of 4
XMNG2_0 group2 branch1 vss vss sg13_lv_nmos w=2u l=0.2u  $ matches group 0
XMNG2_1 group2 branch1 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 2 of 4
XMNG2_2 group2 branch1 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 3 of 4
XMNG2_3 group2 branch1 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 4 of 4

* group 3
XMPG3_0 group3 branch1 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ matches group 0
XMPG3_1 group3 branch1 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 2 of 4
XMPG3_2 group3 branch1 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 3 of 4
XMPG3_3 group3 branch1 vdd vdd sg13_lv_pmos w=4u l=0.2u  $ finger 4 of 4
XMNG3_0 group3 branch1 vss vss sg13_lv_nmos w=2u l=0.2u  $ matches group 0
XMNG3_1 group3 branch1 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 2 of 4
XMNG3_2 group3 branch1 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 3 of 4
XMNG3_3 group3 branch1 vss vss sg13_lv_nmos w=2u l=0.2u  $ finger 4 of 4

XCG0 group0 vss cparasitic c=3f  $ group, 20 um
XCG1 group1 vss cparasitic c=3f  $ group, 20 um
XCG2 group2 vss cparasitic c=3f  $ group, 20 um
XCG3 group3 vss cparasitic c=3f  $ group, 20 um

* ----------------------------------------------------------------------------
* Leaf drivers, one sampler clock each
* ----------------------------------------------------------------------------

XMPL0_0 ck0 group0 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ rising clock edge into 6.5 fF, under 40 ps at ss_cold
XMPL0_1 ck0 group0 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL0_0 ck0 group0 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ precharge edge
XMNL0_1 ck0 group0 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL1_0 ck1 group0 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL1_1 ck1 group0 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL1_0 ck1 group0 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL1_1 ck1 group0 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL2_0 ck2 group0 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL2_1 ck2 group0 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL2_0 ck2 group0 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL2_1 ck2 group0 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL3_0 ck3 group0 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL3_1 ck3 group0 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL3_0 ck3 group0 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL3_1 ck3 group0 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL4_0 ck4 group1 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL4_1 ck4 group1 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL4_0 ck4 group1 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL4_1 ck4 group1 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL5_0 ck5 group1 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL5_1 ck5 group1 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL5_0 ck5 group1 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL5_1 ck5 group1 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL6_0 ck6 group1 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL6_1 ck6 group1 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL6_0 ck6 group1 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL6_1 ck6 group1 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL7_0 ck7 group1 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL7_1 ck7 group1 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL7_0 ck7 group1 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL7_1 ck7 group1 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL8_0 ck8 group2 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL8_1 ck8 group2 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL8_0 ck8 group2 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL8_1 ck8 group2 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL9_0 ck9 group2 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL9_1 ck9 group2 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL9_0 ck9 group2 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL9_1 ck9 group2 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL10_0 ck10 group2 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL10_1 ck10 group2 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL10_0 ck10 group2 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL10_1 ck10 group2 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL11_0 ck11 group2 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL11_1 ck11 group2 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL11_0 ck11 group2 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL11_1 ck11 group2 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL12_0 ck12 group3 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL12_1 ck12 group3 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL12_0 ck12 group3 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL12_1 ck12 group3 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL13_0 ck13 group3 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL13_1 ck13 group3 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL13_0 ck13 group3 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL13_1 ck13 group3 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL14_0 ck14 group3 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL14_1 ck14 group3 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL14_0 ck14 group3 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL14_1 ck14 group3 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2
XMPL15_0 ck15 group3 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ matches leaf 0
XMPL15_1 ck15 group3 vdd vdd sg13_lv_pmos w=2.25u l=0.2u  $ finger 2 of 2
XMNL15_0 ck15 group3 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ matches leaf 0
XMNL15_1 ck15 group3 vss vss sg13_lv_nmos w=0.75u l=0.2u  $ finger 2 of 2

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
XMPD0 dummy_trunk inn vdd vdd sg13_lv_pmos w=5u l=0.13u  $ copy of the trunk driver
XMPD1 dummy_trunk inn vdd vdd sg13_lv_pmos w=5u l=0.13u  $ finger 2 of 4
XMPD2 dummy_trunk inn vdd vdd sg13_lv_pmos w=5u l=0.13u  $ finger 3 of 4
XMPD3 dummy_trunk inn vdd vdd sg13_lv_pmos w=5u l=0.13u  $ finger 4 of 4
XMND0 dummy_trunk inn vss vss sg13_lv_nmos w=2u l=0.13u  $ copy of the trunk driver
XMND1 dummy_trunk inn vss vss sg13_lv_nmos w=2u l=0.13u  $ finger 2 of 4
XMND2 dummy_trunk inn vss vss sg13_lv_nmos w=2u l=0.13u  $ finger 3 of 4
XMND3 dummy_trunk inn vss vss sg13_lv_nmos w=2u l=0.13u  $ finger 4 of 4

* dummy branch 0
XMPDB0_0 dummy_branch0 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ copy of a branch driver
XMPDB0_1 dummy_branch0 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 2 of 6
XMPDB0_2 dummy_branch0 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 3 of 6
XMPDB0_3 dummy_branch0 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 4 of 6
XMPDB0_4 dummy_branch0 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 5 of 6
XMPDB0_5 dummy_branch0 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 6 of 6
XMNDB0_0 dummy_branch0 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ copy of a branch driver
XMNDB0_1 dummy_branch0 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 2 of 6
XMNDB0_2 dummy_branch0 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 3 of 6
XMNDB0_3 dummy_branch0 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 4 of 6
XMNDB0_4 dummy_branch0 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 5 of 6
XMNDB0_5 dummy_branch0 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 6 of 6

* dummy branch 1
XMPDB1_0 dummy_branch1 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ copy of a branch driver
XMPDB1_1 dummy_branch1 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 2 of 6
XMPDB1_2 dummy_branch1 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 3 of 6
XMPDB1_3 dummy_branch1 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 4 of 6
XMPDB1_4 dummy_branch1 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 5 of 6
XMPDB1_5 dummy_branch1 dummy_trunk vdd vdd sg13_lv_pmos w=3u    l=0.2u  $ finger 6 of 6
XMNDB1_0 dummy_branch1 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ copy of a branch driver
XMNDB1_1 dummy_branch1 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 2 of 6
XMNDB1_2 dummy_branch1 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 3 of 6
XMNDB1_3 dummy_branch1 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 4 of 6
XMNDB1_4 dummy_branch1 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 5 of 6
XMNDB1_5 dummy_branch1 dummy_trunk vss vss sg13_lv_nmos w=1.17u l=0.2u  $ finger 6 of 6

XCDT  dummy_trunk   vss cparasitic c=12f  $ as the trunk
XCDB0 dummy_branch0 vss cparasitic c=6f   $ as a branch
XCDB1 dummy_branch1 vss cparasitic c=6f   $ as a branch

.ends tdc_stoptree
