* ---------------------------------------------------------------------------
* sources.spice  sources and loads around the macro
* ---------------------------------------------------------------------------

* The deck that includes it drives vdd, the clock source clks and the
* differential input vdiff, sets the parameter code, and places the macro.

* bias current, with the capacitance of the host's bias line
Ibias  vdd    ibias  10u
Rbias  vdd    ibias  10Meg
Cbias  ibias  0      100f

* Time points every 1 ns from 1 to 13 ns after each rising clk edge and
* from 1 to 5 ns after each falling edge. There clkgen and the boost sequence
* switch on RC delays of their own and not on a source edge, and a step of
* 0.5 to 1 ns that ran into such an edge (p2 opening after the hold delay, p1
* rising after the gap delay) stopped a run now and then with a time step too
* small (failure note 2.16). After each time point ngspice starts again from
* a step of at most 0.1 ns, and no step there grew past 0.53 ns in a gain run
* at tt, about half the steps that stopped those runs. The source is flat, so
* it changes no node of the macro.
Vtp    tp     0      pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0
+ 10n 0 11n 0 12n 0 13n 0 {period/2+1n} 0 {period/2+2n} 0 {period/2+3n} 0
+ {period/2+4n} 0 {period/2+5n} 0 {period} 0) r=0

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
