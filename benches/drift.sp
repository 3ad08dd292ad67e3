Namret drift from a 27 C calibration, code frozen, analog side
.control
set corner_temp = $temp
set search_temp=27
.endc
.include search.inc
.control

* fresh power-ups at the frozen code, comparators off, first at the corner's own temperature
set code = "$&code"
alter vmode dc = 1
foreach k 5 4 3 2 1 0
  let weight = 2^$k
  let bit = floor(code/weight) - 2*floor(code/(2*weight))
  alter vfix$k pwl = [ 0 $&bit 1 $&bit ]
end
option temp=$corner_temp
tran 50n 25u 0 200n
meas tran vref_corner avg v(vref) from=20u to=25u
set vref_corner = "$&vref_corner"
option temp=27
tran 50n 25u 0 200n
meas tran vref_27 avg v(vref) from=20u to=25u
set vref_27 = "$&vref_27"
foreach t 0 10 20 30 40 50 60 70
  option temp=$t
  tran 50n 25u 0 200n
  meas tran vref_t avg v(vref) from=20u to=25u
  let drift_pct = 100*(vref_t/$vref_27 - 1)
  print drift_pct
end

* the corner's own temperature again, set as the sweep sets it
option temp=$corner_temp
tran 50n 25u 0 200n
meas tran vref_repeat avg v(vref) from=20u to=25u
let sweep_repeat_pct = 100*(vref_repeat/$vref_corner - 1)
print sweep_repeat_pct
echo "corner_temp = $corner_temp"
echo "code = $code"
.endc
.end
