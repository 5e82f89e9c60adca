Gilrest output noise at 10 mA, 10 Hz to 100 kHz, estimated by .noise
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 10m

* KLU breaks the noise analysis, so the sparse solver is asked for by name.
.options sparse

.control
set num_threads=1

* DENSITY AT 1 KHZ
noise v(vout) vsup lin 1 1k 1k
let noise_1k_nv = onoise_spectrum*1e9
echo "noise_1k_nv = $&noise_1k_nv"

* INTEGRATED OVER THE BAND
* One summary point a frequency makes ngspice keep each device's integrated noise in the plot
* that the run leaves current. The post script sums the error amplifier's devices and the
* res_high_po segments from it.
noise v(vout) vsup dec 20 10 100k 1
let noise_band_uv = onoise_total*1e6
echo "noise_band_uv = $&noise_band_uv"
print all > noise_totals.txt
.endc
.end
