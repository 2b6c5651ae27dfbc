SIGIL OTA input-referred noise in the integration phase

.param ph1=0 ph2=1 rst=0 ch=0 boost=0

.include integrator_static.inc

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* The noise at OUT over the gain from the loop break is the noise that the loop sees at INN: the
* OTA with its chopper switches, the bias and the switch network on SUM. Above a few MHz it is the
* output stage's own, which the loop's sampling does not see.
foreach chop 0 1
  alterparam ch = $chop
  reset
  op
  noise v(out) vinj dec 10 10 10meg
  * noise leaves the integrated plot current, and the spectrum is the one before it
  setplot previous
  wrdata ota_noise_ch{$chop}.txt inoise_spectrum
  setplot const
end
.endc
.include cpu.inc
.end
