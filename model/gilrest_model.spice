* Gilrest behavioural model, wired as the core; the .model cards come from the model bench's fit
.subckt gilrest_model vin vout vref gnd

* MAIN LOOP
nota vin gnd vref fb eo gilrest_ota
na1 vin gnd eo a1o gilrest_a1
na2 vin gnd a1o gate gilrest_a2
npass vin gate vout gnd gilrest_pass
ndiv vout fb gnd gilrest_divider

* NEGATIVE CAPACITANCE
nan vin gnd gate an_out gilrest_an
ncfb gate an_out gnd gilrest_cfb
.ends gilrest_model
