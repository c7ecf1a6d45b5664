* hv device characterisation for the hand analysis: Id(Vgs) in saturation at two source-bulk
* biases, for one NMOS and one PMOS of the sizes given in corner.inc (w_char, l_n, l_p)
.include corner.inc
XN dn gn sn 0 sg13_hv_nmos w={w_char} l={l_n} ng=1
XP dp gp sp 0 sg13_hv_pmos w={w_char} l={l_p} ng=1
Vdn dn sn 1.0
Vgn gn 0 0
Vsn sn 0 0
Vdp dp sp -1.0
Vgp gp 0 0
Vsp sp 0 0
.control
foreach k 0 1
  let vsb = 0.5 * $k
  alter Vsn dc = vsb
  dc Vgn $&vsb 1.8 10m
  write iv_n_{$k}.raw v(gn) v(sn) i(Vdn)
  let vsbp = -vsb
  alter Vsp dc = vsbp
  dc Vgp $&vsbp -1.8 -10m
  write iv_p_{$k}.raw v(gp) v(sp) i(Vdp)
end
quit
.endc
.end
