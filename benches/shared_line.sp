Namret trim search with fifteen more copies calibrating on the same reference line, analog side
.include search.inc

* the other copies' line current, fifteen times this copy's own from before the first decision
Vcopies copies 0 pwl(0 0 38u 0 38.01u 15)
Bsink vref25 0 i = v(copies)*i(vown)

.control
print vref_err_pct code
.endc
.end
