* lufbalun CG-CS core

.subckt lna_core VDD VSS RFIN OUTP OUTN VBCG VBT VBCS VBCC VBP

xcg VDD VSS RFIN OUTP VBCG VBT lna_cg
xcs VDD VSS RFIN OUTN VBCS VBCC VBP lna_cs

* phase trim
* 111 fF at OUTP delays it by the cascode node's lag on OUTN, set on the
* extracted core
xctrim OUTP VSS cap_cmim w=8.6u l=8.6u

.ends lna_core
