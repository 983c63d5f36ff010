* RF port: a tone of prf_dbm available power at frf behind 50 ohm, from rf_start,
* or a silent 50 ohm termination where rf_on is 0.
* EMF peak from available power: E = sqrt(8*R*P)
.param erf={rf_on*sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
vrf src 0 dc 0 sin(0 {erf} {frf} {rf_start})
rrf src rfin 50
