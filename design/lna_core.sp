* lufbalun CG-CS core

.subckt lna_core VDD VSS RFIN OUTP OUTN VBCG VBT VBCS VBCC

xcg VDD VSS RFIN OUTP VBCG VBT lna_cg
xcs VDD VSS RFIN OUTN VBCS VBCC lna_cs

* phase trim
* 30 fF at OUTP delays it by the cascode node's lag on OUTN
xctrim OUTP VSS cap_cmim w=4.5u l=4.5u

.ends lna_core
