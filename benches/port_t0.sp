* lufbalun port resistor at 290 K

* set the port's source resistor to T0
* ngspice 45 gives a resistor with an instance temp= the noise of 300.15 K
* plus that value, whatever the circuit temperature, so the port takes a
* dtemp from the run's temperature instead. A noise deck includes this
* after xport.
.control
let port_dtemp = 290 - 273.15 - ($temp)
alter @r.xport.rport[dtemp] = port_dtemp
.endc
