* fawave second simulation: output noise of the common-source amplifier
.include common_source.cir

.control
set noaskquit
set num_threads=1
set sqrnoise
set numdgt=12
noise v(drain) vg dec 1 1 1g 1
setplot noise1
foreach point 0 5 7 9
  let frequency_$point = frequency[$point]
  let total_$point = onoise_spectrum[$point]
  let channel_$point = onoise_m1_id[$point]
  let flicker_$point = onoise_m1_1overf[$point]
  let resistor_$point = onoise_rd[$point]
  print frequency_$point total_$point channel_$point flicker_$point resistor_$point
end
.endc
.end
