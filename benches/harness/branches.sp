* SUPPLIES
* I and Q each on their own sources, so that the I branch's power is read alone
vddi vddi 0 {vdd}
vloi vloi 0 {vddlo}
vddq vddq 0 {vdd}
vloq vloq 0 {vddlo}

* Q BRANCH
* parked straight on its own supplies, on the same RF pins and the same code
xq rfp rfn 0 0 ifqp ifqn g1 g0 vddq 0 vddq vloq 0 dolvik

* IF LOADS
* next stage's sampling input, 2 pF a side
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u
