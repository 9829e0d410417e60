krelog speed reference: three levels at a tight charge tolerance

.options klu method=gear chgtol=1e-15 rshunt=1e12
.include benches/speed.inc
.end
