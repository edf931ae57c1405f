.subckt cmfb VDD VSS SNSP SNSN VCM CMC VBP VBN
* VBN is not used here: the error pair is biased from VBP.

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
* 12 VBP units, 240 uA; pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (unit 2.5 uA/um)
XMT CT VBP VDD VDD sg13_lv_pmos w=96u l=0.5u ng=48

* ERROR PAIR
* bulk at source; pmos_tt L=0.25 gm/ID=14: 2.085 uA/um, 120 uA
XM1 DS SMID CT CT sg13_lv_pmos w=56u l=0.25u ng=14
XM2 CMC VCM CT CT sg13_lv_pmos w=56u l=0.25u ng=14

* DIODE LOADS
* CMC is the diode on the VCM side; the OTA mirrors it 3x; nmos_tt L=0.5 gm/ID=12: 6.01 uA/um
XM3 DS DS VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
XM4 CMC CMC VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
.ends cmfb
