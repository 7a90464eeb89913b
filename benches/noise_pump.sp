noise_pump: pump with its bias into a control line held at the lock point
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f cwire_rr=0.15f
.param vlock=0.35
* Each state goes straight to source stepping, as the frozen points do: Newton from
* zero failed at every state at tt, and gmin stepping took nearly three times the CPU.
.option sparse noopiter gminsteps=0

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vddo {2*rscale}
Cdecap vddo 0 {100p*cscale}

* BIAS
Xbias vddo ibias ibias_rep ibias_inj ibias_buf vddo 0 bias
Nrep_load ibias_rep ibias_rep 0 0 nmos_lvt nfin=2 l=40n        $ replica input diode
Ninj_load ibias_inj ibias_inj 0 0 nmos_lvt nfin=2 l=40n        $ injector diode
Rbuf_load vddo ibias_buf 35k

* SWITCHES AND CODE
* Static levels; benches/noise.py sets each state and code with alter.
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold hold 0 0
Vpreset preset 0 0
Vicp2 icp2 0 {vdd}
Vicp1 icp1 0 0
Vicp0 icp0 0 0

* PUMP INTO THE HELD LINE
* The line is held at the lock point, and the current through the holding source,
* copied onto sense at 1 V/A, is the pump's output current and its noise.
Xpump up upb dn dnb hold preset icp2 icp1 icp0 ibias vctrl vddo 0 cp
Vhold_line vctrl 0 {vlock} ac 1
Hsense sense 0 Vhold_line 1
Cw1 ibias 0 {cwire}
Cw2 vctrl 0 {cwire}
