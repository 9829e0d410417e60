krelog speed: three levels at the solver options of the converter benches

.options klu method=trap rshunt=1e12
.include benches/speed.inc
.end
