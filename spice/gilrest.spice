* Gilrest 1.5 V LDO regulator

.subckt gilrest vin vout vref ibias gnd
xcore vin vout vref ibias gnd fb fb gate gate gate gate an_out an_out gilrest_core
.ends gilrest
