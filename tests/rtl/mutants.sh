#!/bin/bash
# rrbuf_trim planted slips
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
SRC=$ROOT/rtl/rrbuf_trim.sv
TB=$ROOT/tests/rtl/tb_rrbuf_trim.sv
OUT=$ROOT/build/mutants
mkdir -p "$OUT"
missed=0
n=0
mutant() {  # name, sed expression
  local name=$1 expr=$2 f=$OUT/$1.sv
  n=$((n + 1))
  sed -e "$expr" "$SRC" > "$f"
  if cmp -s "$SRC" "$f"; then echo "mutant $name: edit did not apply"; missed=$((missed + 1)); return; fi
  rm -f "$OUT/$name.vvp"
  if ! iverilog -g2012 -o "$OUT/$name.vvp" "$TB" "$f" > "$OUT/$name.log" 2>&1; then
    echo "mutant $name: does not compile"; missed=$((missed + 1)); return
  fi
  if vvp -n "$OUT/$name.vvp" >> "$OUT/$name.log" 2>&1; then
    echo "mutant $name: NOT caught"; missed=$((missed + 1))
  else
    echo "mutant $name: caught ($(grep -c '^FAIL' "$OUT/$name.log") failure lines)"
  fi
}
mutant sample_early   's/localparam logic \[CW-1:0\] WAIT_LAST = CW'"'"'(WAIT + 1);/localparam logic [CW-1:0] WAIT_LAST = CW'"'"'(WAIT);/'
mutant pre_short      's/localparam logic \[CW-1:0\] PRE_LAST  = CW'"'"'(PRE_CLK - 1);/localparam logic [CW-1:0] PRE_LAST  = CW'"'"'(PRE_CLK - 2);/'
mutant clear_on_zero  's/if (cmp_s) decided\[bitn\] = 1'"'"'b0;/if (!cmp_s) decided[bitn] = 1'"'"'b0;/'
mutant no_range_err   's/range_err <= (decided == 6'"'"'d0) || (decided == 6'"'"'d63);/range_err <= 1'"'"'b0;/'
mutant err_only_zero  's/range_err <= (decided == 6'"'"'d0) || (decided == 6'"'"'d63);/range_err <= (decided == 6'"'"'d0);/'
mutant no_xor32       's/assign code = test ? search_code : (trim_in ^ MID);/assign code = test ? search_code : trim_in;/'
mutant fuse_plain     's/assign fuse = search_code ^ MID;/assign fuse = search_code;/'
mutant sync_select    's/assign code = test ? search_code/assign code = test_s ? search_code/'
mutant abort_keeps    '/end else if (!test_s) begin/,/end else begin/{s/done      <= 1'"'"'b0;/done      <= done;/}'
# (Starting on the level of test_s instead of its rising edge is an equivalent mutant: idle with test_s high is
# reached only from reset, where test_q is 0, because S_DONE holds until test falls. It is not listed.)
mutant rst_one_flop   's/rst_s <= rst_m;/rst_s <= 1'"'"'b1;/'
mutant start_code_16  's/sar   <= 6'"'"'b10_0000;/sar   <= 6'"'"'b01_0000;/'
mutant cmp_one_flop   's/cmp_s  <= cmp_m;/cmp_s  <= cmp;/'
mutant mode_live      's/unique case (mode)/unique case (mode_t'"'"'(tsel_s))/'
mutant halves_swapped 's/M_P:     search_code = {base_n, sar};/M_P:     search_code = {sar, base_p};/'
mutant both_one_half  's/M_BOTH:  search_code = {sar, sar};/M_BOTH:  search_code = {base_n, sar};/'
mutant base_no_xor    's/base <= trim_in ^ MID;/base <= trim_in;/'
mutant base_live      's/M_N:     search_code = {sar, base_p};/M_N:     search_code = {sar, trim_in[5:0] ^ 6'"'"'d32};/'
mutant refuse_none    's/if (mode_t'"'"'(tsel_s) == M_NONE) begin/if (1'"'"'b0) begin/'
mutant refuse_no_err  's/range_err <= 1'"'"'b1;/range_err <= 1'"'"'b0;/'
mutant refused_mid    's/default: search_code = {base_n, base_p};/default: search_code = MID;/'
echo "mutants: $n, not caught or not applied: $missed"
[ "$missed" -eq 0 ] && echo "MUTANTS PASS" || { echo "MUTANTS FAIL"; exit 1; }
