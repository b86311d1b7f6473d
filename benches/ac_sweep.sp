* lufbalun ac sweep of the outputs, the pin and the input impedance

* The calling deck sets sweep_file before it includes this file.
.control
ac lin 291 0.1e9 3e9
let zin = v(RFIN)/i(v.xport.vprobe)
let re_p = real(v(OUTP))
let im_p = imag(v(OUTP))
let re_n = real(v(OUTN))
let im_n = imag(v(OUTN))
let re_in = real(v(RFIN))
let im_in = imag(v(RFIN))
let re_zin = real(zin)
let im_zin = imag(zin)
wrdata $sweep_file re_p im_p re_n im_n re_in im_in re_zin im_zin
.endc
