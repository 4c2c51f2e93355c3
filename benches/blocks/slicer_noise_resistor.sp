slicer_noise_resistor: resistor thermal noise from the slicer noise writer
* ------------------------------------------------------------------------
* slicer_noise_resistor.sp: kT/C check of the noise current writer
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* slicer_noise_resistor.inc holds the stop time, the cell values and the
* current source that reads the writer's file
.include header.spice
.include slicer_noise_resistor.inc

* ---------------------------------------------------------------- device under test
* The resistor and its capacitor sit inside a subcircuit, so the writer's
* current reaches them only through the flattened name xnoisy.hold. A
* second cell takes a constant current the same way and must show R x I.
.subckt rc_cell vss
Rcell    hold  vss  {resistance}
Ccell    hold  vss  {capacitance}
.ends rc_cell

Xnoisy   0  rc_cell
Xsteady  0  rc_cell

* ---------------------------------------------------------------- analysis
.control
tran 0.5p $&tstop 0 1p
set wr_vecnames
wrdata slicer_noise_resistor.dat v(xnoisy.hold) v(xsteady.hold)
echo run_done
.endc
.end
