* ----------------------------------------------------------------------------
* tdc_inbuf.spice    differential CMOS input receiver
* ----------------------------------------------------------------------------
* Each output is three inverters from the opposite input pin, so outp
* follows inp while the pins see only a small first inverter.

.subckt tdc_inbuf inp inn outp outn vdd vss

* first stage
XMP1P first_p inn vdd vdd sg13_lv_pmos w=1.3u  l=0.13u  $ twice the NMOS, sets the crossing with the later stages
XMN1P first_p inn vss vss sg13_lv_nmos w=0.65u l=0.13u  $ about 4 fF on each input pin
XMP1N first_n inp vdd vdd sg13_lv_pmos w=1.3u  l=0.13u  $ matches XMP1P
XMN1N first_n inp vss vss sg13_lv_nmos w=0.65u l=0.13u  $ matches XMN1P

* second stage
XMP2P second_p first_p vdd vdd sg13_lv_pmos w=3.6u l=0.13u  $ 2.25 times the NMOS
XMN2P second_p first_p vss vss sg13_lv_nmos w=1.6u l=0.13u  $ fan-out of about 3 to the output stage
XMP2N second_n first_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u  $ matches XMP2P
XMN2N second_n first_n vss vss sg13_lv_nmos w=1.6u l=0.13u  $ matches XMN2P

* cross-coupled keepers
* Weak enough to be overdriven by the second stage. They pull the two
* sides toward one crossing and absorb about a third of an input skew.
XMPKP second_n second_p vdd vdd sg13_lv_pmos w=1u   l=0.13u  $ a quarter of XMP2P
XMNKP second_n second_p vss vss sg13_lv_nmos w=0.4u l=0.13u  $ a quarter of XMN2P
XMPKN second_p second_n vdd vdd sg13_lv_pmos w=1u   l=0.13u  $ matches XMPKP
XMNKN second_p second_n vss vss sg13_lv_nmos w=0.4u l=0.13u  $ matches XMNKP

* output stage
XMP3P0 outp second_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u  $ 2.25 times the NMOS, crossing near vdd/2
XMP3P1 outp second_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u  $ finger 2 of 2
XMN3P0 outp second_p vss vss sg13_lv_nmos w=2u   l=0.13u  $ STOP tree input of about 55 fF, under 40 ps
XMN3P1 outp second_p vss vss sg13_lv_nmos w=2u   l=0.13u  $ finger 2 of 2
XMP3N0 outn second_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u  $ matches the outp driver
XMP3N1 outn second_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u  $ finger 2 of 2
XMN3N0 outn second_n vss vss sg13_lv_nmos w=2u   l=0.13u  $ matches the outp driver
XMN3N1 outn second_n vss vss sg13_lv_nmos w=2u   l=0.13u  $ finger 2 of 2

.ends tdc_inbuf
