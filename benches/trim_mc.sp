Namret trim search over mismatch, analog side
.include search.inc
.control
print vref_err_pct vref_raw_pct tap_ratio_pct code
.endc
.end
