#!/bin/bash
# corner header in the form signoff writes, for block benches run outside signoff
set -eu
corner=${1:?corner}
case $corner in
  tt) process=TT vdd=0.70 temp=25 scale=1.0 ;;
  ss) process=SS vdd=0.665 temp=125 scale=1.2 ;;
  ff) process=FF vdd=0.735 temp=-40 scale=0.8 ;;
  ss_cold) process=SS vdd=0.665 temp=-40 scale=1.2 ;;
  tt_cold) process=TT vdd=0.665 temp=-40 scale=1.0 ;;
  ff_hot_rc_low) process=FF vdd=0.735 temp=125 scale=0.8 ;;
  ff_hot) process=FF vdd=0.665 temp=125 scale=0.8 ;;
  ss_rc_low) process=SS vdd=0.665 temp=125 scale=0.8 ;;
  ff_rc_high) process=FF vdd=0.735 temp=-40 scale=1.2 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
cat <<END
* $corner
.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_$process.pm
.temp $temp
.param vdd=$vdd
.param rscale=$scale
.param cscale=$scale
END
