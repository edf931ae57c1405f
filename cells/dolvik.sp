* Dolvik branch: inverter Gm, passive quad and switched-feedback TIA on the shared reference's lines

* Wire loads are cparasitic at 0.15 fF/um (Metal2-Metal4 over substrate, minimum width),
* each with its estimated length; nets under 20 um carry none.

.subckt dolvik_core RFP RFN LOP LON IFP IFN SNSP SNSN G1 G0 PARK PSEL VBP VPG VBN VCM VDD VDDLO VSS

* BLOCKS
xgm VDD VSS RFP RFN gmp gmn G1 VBP VPG gm
xquad VDD VDDLO VSS gmp gmn tip tin LOP LON PARK PSEL quad
xtia VDD VSS tip tin IFP IFN SNSP SNSN G0 VBP VBN VCM tia

* WIRE LOADS
xwrfp RFP VSS cparasitic c=15f          ; 100 um pin to gm input caps
xwrfn RFN VSS cparasitic c=15f
xwgmp gmp VSS cparasitic c=4.5f         ; 30 um Cc top plate to switch drains
xwgmn gmn VSS cparasitic c=4.5f
xwtip tip VSS cparasitic c=6f           ; 40 um switch sources to TIA inputs
xwtin tin VSS cparasitic c=6f
xwifp IFP VSS cparasitic c=15f          ; 100 um TIA outputs to pins
xwifn IFN VSS cparasitic c=15f
xwlop LOP VSS cparasitic c=7.5f         ; 50 um LO pins to buffer inputs
xwlon LON VSS cparasitic c=7.5f
xwvbp VBP VSS cparasitic c=15f          ; 100 um bias lines from gm to tia
xwg1 G1 VSS cparasitic c=15f            ; 100 um control pins
xwg0 G0 VSS cparasitic c=15f
xwpark PARK VSS cparasitic c=15f
xwpsel PSEL VSS cparasitic c=15f

.ends dolvik_core
