.subckt sampling_switch vin vout sample sample_b rejoin vdd vss
xswitch vin vout sample sample_b rejoin pwell vdd vss bootstrap_switch

* the isolated p-well's junction to its deep n-well on vdd. Magic extracts no device for it, so it
* lives here and not in the leaf. The kit's pw2dn diode stalls the transient when the well is
* switched, so its nominal parameters are typed into a plain diode model
dwell pwell vdd pwell_dnw area=15.87e-12 pj=16.66e-6
.model pwell_dnw d cj=3.83e-4 mj=0.34 vj=0.588 cjsw=3.6e-10 mjsw=0.234 vjsw=0.535 is=1.47e-5 jsw=7.41e-12 n=1.08
.ends sampling_switch
