* ---------------------------------------------------------------------------
* sources.spice  sources and loads around the macro
* ---------------------------------------------------------------------------

* The deck that includes it drives vdd, the clock source clks and the
* differential input vdiff, sets the parameter code, and places the macro.

* bias current, with the capacitance of the host's bias line
Ibias  vdd    ibias  10u
Rbias  vdd    ibias  10Meg
Cbias  ibias  0      100f

* Time points from 1 to 4.5 ns after each rising clk edge. There p2 opens on
* the hold delay of clkgen and not on a source edge, and a step of 0.5 to 1 ns
* that ran into the opening stopped a run now and then with a time step too
* small (failure note 2.14). Each corner of these flat pulses is a time point
* after which the step starts small again.
Vtpa   tpa    0      pulse(0 0 {period+1n} 0.5n 0.5n 0.5n {period})
Vtpb   tpb    0      pulse(0 0 {period+3n} 0.5n 0.5n 0.5n {period})

* clock through 50 Ohm
Rclk   clks   clk    50

* inputs at half supply common mode, 100 Ohm source
Binp   vinps  0      v = v(vdd)/2 + v(vdiff)/2
Binn   vinns  0      v = v(vdd)/2 - v(vdiff)/2
Rinp   vinps  vinp   100
Rinn   vinns  vinn   100

* static trim code through 1 kOhm
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {floor(code)    - 2*floor(code/2)}
Vt5    t5s    0      {vdd*bit5}
Vt4    t4s    0      {vdd*bit4}
Vt3    t3s    0      {vdd*bit3}
Vt2    t2s    0      {vdd*bit2}
Vt1    t1s    0      {vdd*bit1}
Vt0    t0s    0      {vdd*bit0}
Rt5    t5s    trim5  1k
Rt4    t4s    trim4  1k
Rt3    t3s    trim3  1k
Rt2    t2s    trim2  1k
Rt1    t1s    trim1  1k
Rt0    t0s    trim0  1k

* SAR ADC input, 1 pF per side
XCLP   voutp  0      cap_cmim w=25.77u l=25.77u
XCLN   voutn  0      cap_cmim w=25.77u l=25.77u
