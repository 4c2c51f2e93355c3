slicer_noise: one rx_slicer with seeded noise currents across its devices
* ------------------------------------------------------------------------
* slicer_noise.sp: clocked slicer noise from its own devices
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* slicer_noise.inc holds the stop time, the scale of the bench's own
* drivers and loads, the threshold's offset from v50 (vth_offset), the
* data waveform of each side and, in a noise run, a filesource element that
* drives each column of the current file between the drain and source of
* one slicer device
.include header.spice
.include cells.spice
.include slicer_noise.inc

* ---------------------------------------------------------------- supplies
Vdd_slc  vdd_slc  0  {vdd}
Vdd_clk  vdd_clk  0  {vdd}

* ---------------------------------------------------------------- clock
* 8 GHz behind 50 ohm into a two-stage driver of the clk_phase output size,
* first rising edge of clk near 110 ps
Vclock   clock_s  0  pulse(0 {vdd} 90p 15p 15p 47.5p 125p)
Rclock   clock_s  clock  {50/scale}
Nclkn1   clockb   clock   0        0        nmos_lvt  l=20n nfin={4*scale}
Nclkp1   clockb   clock   vdd_clk  vdd_clk  pmos_lvt  l=20n nfin={4*scale}
Nclkn2   clk      clockb  0        0        nmos_lvt  l=20n nfin={14*scale}
Nclkp2   clk      clockb  vdd_clk  vdd_clk  pmos_lvt  l=20n nfin={14*scale}
Cclk     clk      0  {4f*cspread*scale}   $ two more slices on the same phase

* ---------------------------------------------------------------- threshold
* v50 is the ladder's mid tap, and thp the selected tap, vth_offset from it,
* through the selector's mean source resistance onto its hold capacitor, so
* both gates see the source of the real threshold path. Each tap sits
* behind the ladder's own resistance.
Vmid     v50_s    0  {vdd/2}
Rv50     v50_s    v50  {1k/scale}
Cv50     v50      0  {1p*cspread*scale}
Vtap     tap_s    0  {vdd/2+vth_offset}
Rtap     tap_s    tap  {1k/scale}
Rvth     tap      thp  {20k*rspread/scale}
Cvth     thp      0  {200f*cspread*scale}

* ---------------------------------------------------------------- data
* PWL sources of the include behind the CTLE's output resistance
Rctlep   ctlep_s  inp  {330/scale}
Rctlen   ctlen_s  inn  {330/scale}
Cctlep   inp      0  {1f*cspread*scale}    $ five more calmux inputs
Cctlen   inn      0  {1f*cspread*scale}

* ---------------------------------------------------------------- slicer under test
Xslicer  inp inn thp v50 clk q qb vdd_slc 0 rx_slicer

* demux input inverter on q
Nloadp   qload    q  vdd_slc  vdd_slc  pmos_lvt  l=20n nfin={scale}
Nloadn   qload    q  0        0        nmos_lvt  l=20n nfin={scale}

* wire loads of the slice
Cinp     inp      0  {0.15f*wire_scale*cspread*scale}
Cinn     inn      0  {0.15f*wire_scale*cspread*scale}
Cthp     thp      0  {0.15f*wire_scale*cspread*scale}
Cq       q        0  {0.15f*wire_scale*cspread*scale}
Cqb      qb       0  {0.15f*wire_scale*cspread*scale}
Cqload   qload    0  {0.15f*wire_scale*cspread*scale}

* ---------------------------------------------------------------- analysis
* The largest step equals the 1 ps noise sample, so that no sample falls
* between time points. A profile run writes the nodes that bias each noisy
* device, and a noise run only the clock and the decision.
.control
tran 0.5p $&tstop 0 1p
set wr_vecnames
if $&profile > 0
  wrdata slicer_noise.dat v(clk) v(q) v(inp) v(inn) v(thp) v(xslicer.ref) v(xslicer.taild) v(xslicer.tailt) v(xslicer.x1) v(xslicer.x2) v(xslicer.a1) v(xslicer.a2)
else
  wrdata slicer_noise.dat v(clk) v(q)
end
echo run_done
.endc
.end
