slicer_noise_table: drain noise density of one fin of each slicer flavour
* ------------------------------------------------------------------------
* slicer_noise_table.sp: kit drain noise over gate and drain bias
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
.include header.spice

* ---------------------------------------------------------------- sources
* nmos biased from ground, pmos from ground with both voltages negated, so
* one grid of vgs and vds serves both types
Vgate_n   gate_n   0  0  ac 1
Vdrain_n  drain_n  0  0
Vgate_p   gate_p   0  0
Vdrain_p  drain_p  0  0

* ---------------------------------------------------------------- devices under test
* Each drain current passes a zero-volt sense source, and the noiseless
* CCVS chain below sums them, so one noise analysis gives every device's
* own contribution to the same output.
Vsense1   drain_n  d1  0
Vsense2   drain_n  d2  0
Vsense3   drain_p  d3  0
Vsense4   drain_p  d4  0
Nnlvt     d1  gate_n  0  0  nmos_lvt   l=20n nfin=1
Nnslvt    d2  gate_n  0  0  nmos_slvt  l=20n nfin=1
Nplvt     d3  gate_p  0  0  pmos_lvt   l=20n nfin=1
Npslvt    d4  gate_p  0  0  pmos_slvt  l=20n nfin=1

* ---------------------------------------------------------------- probes
Hsum1     sum1   0     Vsense1  1
Hsum2     sum2   sum1  Vsense2  1
Hsum3     sum3   sum2  Vsense3  1
Hsum4     sum    sum3  Vsense4  1

* ---------------------------------------------------------------- analysis
* 10 GHz lies far above the flicker corner and far below any pole of a
* single device. Each line gives vgs, vds, the four densities in A/rtHz
* and the four transconductances.
.control
foreach vg -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  foreach vd 0 0.025 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
    alter vgate_n dc = $vg
    alter vdrain_n dc = $vd
    let gate_p_value = -$vg
    let drain_p_value = -$vd
    alter vgate_p dc = $&gate_p_value
    alter vdrain_p dc = $&drain_p_value
    noise v(sum) vgate_n lin 1 10g 10g 1
    echo point $vg $vd $&onoise_nnlvt $&onoise_nnslvt $&onoise_nplvt $&onoise_npslvt $&@nnlvt[gm] $&@nnslvt[gm] $&@nplvt[gm] $&@npslvt[gm]
    destroy all
  end
end
echo run_done
.endc
.end
