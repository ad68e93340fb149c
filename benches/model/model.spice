* palmic-preamp model run: gain from the electret's pin at 1 kHz for every code, then THD at code 0
.include model_circuit.spice

.control
set num_threads=1
save v(out) v(in_mic) v(vdd)
op
let supply = v(vdd)
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $step
  alter vlg0 dc = (code - 2 * floor(code / 2)) * op1.supply
  alter vlg1 dc = (floor(code / 2) - 2 * floor(code / 4)) * op1.supply
  alter vlg2 dc = (floor(code / 4) - 2 * floor(code / 8)) * op1.supply
  alter vlg3 dc = (floor(code / 8) - 2 * floor(code / 16)) * op1.supply
  alter vlrange dc = floor(code / 16) * op1.supply
  op
  ac lin 1 1k 1k
  let model_gain_db = db(v(out) / v(in_mic))
  print model_gain_db
end

* code 0 again for the tone
alter vlg0 dc = 0
alter vlg1 dc = 0
alter vlg2 dc = 0
alter vlg3 dc = 0
alter vlrange dc = 0
tran 1u 7m 0 1u
linearize v(out)
wrdata model_thd.txt v(out)
.endc
