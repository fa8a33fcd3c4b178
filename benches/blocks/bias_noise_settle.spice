bias: tail current after en with the tail filter's bypass, and its step when the bypass opens
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/xcp.spice
.options method=trap xmu=0.49

Vdd vdd 0 {vdd}

* en rises at 1 us, tail_en 1 us later, as in a cold start
Ven enin 0 pwl(0 0 1u 0 1.00015u {vdd})
Xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vtail_en tailin 0 pwl(0 0 2u 0 2.00015u {vdd})
Xtailbuf tailin 0 0 vdd vdd tail_en sky130_fd_sc_hd__buf_2
Xbias en tail_en itail ibuf vdd 0 bias
Vtail itail tail_load 0
Xcore vdd vdd tail_load vdd 0 xcp
XMbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

.control
set num_threads=1
set numdgt=15
tran 2n 40u 0 2n
let current = i(Vtail) * 1e6
linearize current
let tail = current
let final = mean(tail[19000,19999])
echo "tail_final_ua = $&final"
foreach at 2500n 3000n 3500n 4000n 6000n 8000n 12000n 20000n
  let index = floor($at / 2n)
  let share = (tail[index] / final - 1) * 100
  echo "tail_error_$at = $&share"
end
.endc
.end
