* Gilrest 1.5 V LDO regulator

.subckt gilrest vin vout vref ibias gnd
xcore vin vout vref ibias gnd fb fb gate gate gate gilrest_core
.ends gilrest
