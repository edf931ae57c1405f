.subckt cmfb VDD VSS SNSP SNSN VCM CMC VBP VBN

* OUTPUT CM SENSE
* 23 kOhm a side; the bypass caps keep the sense pole out of the CM loop
XRSP SNSP SMID VSS rppd w=1u l=90u b=0
XRSN SNSN SMID VSS rppd w=1u l=90u b=0
XCSP SNSP SMID cap_cmim w=14u l=14u
XCSN SNSN SMID cap_cmim w=14u l=14u

* VCM FILTER
* VCM comes through a high impedance; without this the tail swing couples into it through Cgs.
XCV VCM VSS cap_cmim w=26u l=26u

* TAIL
* 16 VBP units, 320 uA; pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (unit 2.5 uA/um)
XMT CT VBP VDD VDD sg13_lv_pmos w=128u l=0.5u ng=64

* ERROR PAIR
* bulk at source; pmos_tt L=0.25 gm/ID=16: 1.42 uA/um, 160 uA
XM1 DS SMID CT CT sg13_lv_pmos w=112u l=0.25u ng=28
XM2 CMC VCM CT CT sg13_lv_pmos w=112u l=0.25u ng=28

* LOADS
* 7 VBN units (140 uA) beside each diode: the diode carries an eighth of the side current, so
* the OTA's 29x mirror gives the CM loop its gain.
* nmos_tt L=0.5 gm/ID=10: 9.77 uA/um (unit 10 uA/um)
XM5 DS VBN VSS VSS sg13_lv_nmos w=14u l=0.5u ng=14
XM6 CMC VBN VSS VSS sg13_lv_nmos w=14u l=0.5u ng=14
* diodes, L=0.5 as the OTA's CM control; their width sets the
* mirror ratio that centres the output CM on VCM over the corners
XM3 DS DS VSS VSS sg13_lv_nmos w=1.25u l=0.5u ng=1
XM4 CMC CMC VSS VSS sg13_lv_nmos w=1.25u l=0.5u ng=1
.ends cmfb
