// ngspice
