* Dolvik I/Q pair: one constant-gm reference feeding the I and Q branches

* The reference sits between the two branches; each bias line runs about 200 um to either one.
* VDDI feeds the reference and the I branch, VDDQ the Q branch; they are separate pins so that each
* branch's supply current can be read, and are tied together in normal use. VDDLOI and VDDLOQ feed
* each branch's LO buffers alone.

.subckt dolvik_iq_core RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN SNSIP SNSIN SNSQP SNSQN
+ G1 G0 PARK PSEL VDDI VDDQ VDDLOI VDDLOQ VSS

* BLOCKS
xbias VDDI VSS vbp vpg vbn vcm bias
xi RFP RFN LOIP LOIN IFIP IFIN SNSIP SNSIN G1 G0 PARK PSEL vbp vpg vbn vcm VDDI VDDLOI VSS dolvik_core
xq RFP RFN LOQP LOQN IFQP IFQN SNSQP SNSQN G1 G0 PARK PSEL vbp vpg vbn vcm VDDQ VDDLOQ VSS dolvik_core

* WIRE LOADS
xwvbp vbp VSS cparasitic c=60f          ; 400 um bias bus, 200 um to each branch
xwvbn vbn VSS cparasitic c=60f
xwvpg vpg VSS cparasitic c=60f
xwvcm vcm VSS cparasitic c=60f

.ends dolvik_iq_core

* The feedback and sense ends of both TIAs join their outputs here.
.subckt dolvik_iq RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN G1 G0 PARK PSEL VDDI VDDQ VDDLOI VDDLOQ VSS
xcore RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IFIP IFIN IFQP IFQN G1 G0 PARK PSEL
+ VDDI VDDQ VDDLOI VDDLOQ VSS dolvik_iq_core
.ends dolvik_iq
