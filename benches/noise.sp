* noise: input-referred current noise of tia from the differential output, photodiode across the inputs

* design values, filled in by tilesizer size tia
.param cpd=5p
.param cload=0.5p

* The other benches set KLU, but ngspice 45 refuses a .noise with it, so this one keeps the
* default solver

* trim bits, set by the search
.param b0=0 b1=0 b2=1

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 tia
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*b0}
vtrim1 trim1 0 {vdd*b1}
vtrim2 trim2 0 {vdd*b2}

* photodiode: the current leaves inp and enters inn, so the input-referred noise is that of
* i_PD itself
ipd inp inn dc 0 ac 1
cpd inp inn {cpd}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
* @trim_search

* The band is 1 to 25 MHz, swept linearly so that both edges are points. The rms average is
* the integrated input noise over the square root of the band's 24 MHz. An amplifier that
* does not hear the photocurrent refers no noise to it, so without a Z_T near the target
* there is no figure.
noise v(outp,outn) ipd lin 241 1meg 25meg
let in_avg_pa = inoise_total/sqrt(24e6)*1e12
if $besterr < 0.5*$zt_target
  print in_avg_pa
else
  echo "noise: the kept code's Z_T is more than half the target away from it, so nothing is referred to the photocurrent"
end

* the density at the band's lower edge, the first point of the spectrum
setplot previous
let in_1mhz_pa = inoise_spectrum[0]*1e12
print in_1mhz_pa
set wr_singlescale
set wr_vecnames
wrdata noise_density inoise_spectrum onoise_spectrum
.endc
.end
