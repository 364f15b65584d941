* essrx threshold pins held at their codes

* threshold pins, two's complement
.param thr_lo_u = {thr_lo_code < 0 ? thr_lo_code + 128 : thr_lo_code}
.param thr_hi_u = {thr_hi_code < 0 ? thr_hi_code + 128 : thr_hi_code}
Vtlo0 tlo0 0 {vddd*(floor(thr_lo_u/1) - 2*floor(thr_lo_u/2))}
Vtlo1 tlo1 0 {vddd*(floor(thr_lo_u/2) - 2*floor(thr_lo_u/4))}
Vtlo2 tlo2 0 {vddd*(floor(thr_lo_u/4) - 2*floor(thr_lo_u/8))}
Vtlo3 tlo3 0 {vddd*(floor(thr_lo_u/8) - 2*floor(thr_lo_u/16))}
Vtlo4 tlo4 0 {vddd*(floor(thr_lo_u/16) - 2*floor(thr_lo_u/32))}
Vtlo5 tlo5 0 {vddd*(floor(thr_lo_u/32) - 2*floor(thr_lo_u/64))}
Vtlo6 tlo6 0 {vddd*(floor(thr_lo_u/64) - 2*floor(thr_lo_u/128))}
Vthi0 thi0 0 {vddd*(floor(thr_hi_u/1) - 2*floor(thr_hi_u/2))}
Vthi1 thi1 0 {vddd*(floor(thr_hi_u/2) - 2*floor(thr_hi_u/4))}
Vthi2 thi2 0 {vddd*(floor(thr_hi_u/4) - 2*floor(thr_hi_u/8))}
Vthi3 thi3 0 {vddd*(floor(thr_hi_u/8) - 2*floor(thr_hi_u/16))}
Vthi4 thi4 0 {vddd*(floor(thr_hi_u/16) - 2*floor(thr_hi_u/32))}
Vthi5 thi5 0 {vddd*(floor(thr_hi_u/32) - 2*floor(thr_hi_u/64))}
Vthi6 thi6 0 {vddd*(floor(thr_hi_u/64) - 2*floor(thr_hi_u/128))}
