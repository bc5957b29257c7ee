* ---------------------------------------------------------------------------
* ring_behavioural.sp  fitted oscillator for two-run loop benches
* ---------------------------------------------------------------------------
* A quadrature pair of integrators carries the phase, so its accuracy does
* not fall as the run grows (an integrated phase node loses it to reltol).
.subckt ring_behavioural iband vctrl clk vdd vss params: f0=6e9 kvco=2e9 vmid=0.35

* band current sink
Riband  iband  vss  330

* frequency in GHz
Bfreq   freq   vss  V = max(f0 + kvco*(v(vctrl,vss) - vmid), 1e8)*1e-9

* quadrature integrators
* The amplitude term pulls x^2 + y^2 back to 1 without moving the phase.
Bx      vss    x    I = 1e-12*(-2*pi*1e9*v(freq,vss)*v(y,vss) + 2e9*v(x,vss)*(1 - v(x,vss)^2 - v(y,vss)^2))
By      vss    y    I = 1e-12*( 2*pi*1e9*v(freq,vss)*v(x,vss) + 2e9*v(y,vss)*(1 - v(x,vss)^2 - v(y,vss)^2))
Cx      x      vss  1p
Cy      y      vss  1p

* output
* 20 to 80 % edges of about 10 ps at 6 GHz
Bclk    clk    vss  V = v(vdd,vss)*(0.5 + 0.5*tanh(12*v(y,vss)))
.ends ring_behavioural
