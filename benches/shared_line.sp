Namret trim search with fifteen more copies calibrating on the same reference line, analog side
.control
set line_copies=15
.endc
.include search.inc

* the other copies' line current, set from this copy's own before the first decision
Isink vref25 0 dc 0

.control
print vref_err_pct code
.endc
.end
