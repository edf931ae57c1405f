* SUPPLIES
* the I branch with the shared reference, and the Q branch, each on its own sources, so that the
* power of one branch and the reference is read alone
vddi vddi 0 {vdd}
vloi vloi 0 {vddlo}
vddq vddq 0 {vdd}
vloq vloq 0 {vddlo}

* IF LOADS
* next stage's sampling input, 2 pF a side
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u
