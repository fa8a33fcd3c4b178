pfd and cp: wide flag against the offset of fb from ref
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/cp.spice

.param off=0 vc=0.85
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* clocks through 50 ohm and kit buffers
vref refsrc 0 pulse(0 {vdd} 10n 150p 150p 4.85n 10n)
rref refsrc refin 50
xbref refin vss vss vddb vddb ref sky130_fd_sc_hd__clkbuf_2
vfb fbsrc 0 pulse(0 {vdd} {10n + off} 150p 150p 4.85n 10n)
rfb fbsrc fbin 50
xbfb fbin vss vss vddb vddb fb sky130_fd_sc_hd__clkbuf_2

x1 ref fb up upb dn dnb wide vddp vss pfd
xload ref wide vss vss vddb vddb wideq sky130_fd_sc_hd__dfxtp_1
x2 up upb dn dnb en preset vc1 vc1 ibuf vddc vss cp
ibias vddc ibuf 20u
ven en 0 {vdd}
vpreset preset 0 0
vvc1 vc1 0 {vc}

.options method=trap
.control
set num_threads=1
set offsets = ( -9 -7 -5 -3 -2 -1.7 -1.6 -1.5 -1.4 -1.3 -1.2 -1.1 -1 -0.5 0 0.5 1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 2 3 5 7 9 )
let lag_ns = 100
let lead_ns = 100
let lag_clear_ns = 0
let lead_clear_ns = 0
foreach d $offsets
  alterparam off = {$d * 1e-9}
  reset
  * read 5 ns into the second reference cycle, which gives the same thresholds as the fifth
  * at tt, ss and ff
  tran 5p 30n 0 20p
  meas tran wide_level find v(wide) at=25n
  let flag = wide_level gt 0.9
  let off_ns = $d
  echo "offset_ns $d flagged $&flag"
  if off_ns gt 0
    if flag
      if off_ns lt lag_ns
        let lag_ns = off_ns
      end
    else
      if off_ns gt lag_clear_ns
        let lag_clear_ns = off_ns
      end
    end
  else
    if flag
      if -off_ns lt lead_ns
        let lead_ns = -off_ns
      end
    else
      if -off_ns gt lead_clear_ns
        let lead_clear_ns = -off_ns
      end
    end
  end
end

* a clean sweep has every unflagged offset inside both thresholds
let flag_lag_threshold_ns = lag_ns
let flag_lead_threshold_ns = lead_ns
let flag_out_of_order = (lag_clear_ns gt lag_ns) + (lead_clear_ns gt lead_ns)
print flag_lag_threshold_ns flag_lead_threshold_ns flag_out_of_order
.endc
.end
