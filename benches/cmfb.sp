* DPCCII Z common mode against vcm with only 2 pF from each Z to vss, started from vss and from vdd, the worse of the two

Xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii
Vdd vdd 0 {vdd}
Vcm vcm 0 0.30
Ibias vdd ibias 10u
Vyp yp 0 0.30
Vyn yn 0 0.30
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Czp zp 0 2p
Czn zn 0 2p

* START
* Switches hold both Z at the start level through the operating point and let go at 10 ns.
Vstart start 0 0
Vhold hold 0 PWL(0 1 10n 1 11n 0)
Shold_p zp start hold 0 hold_switch
Shold_n zn start hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
op
set supply = "$&v(vdd)"
set target = "$&v(vcm)"
set worst = 0
set level = 0
while $level < 2
  let start_level = $level * $supply
  set start_value = "$&start_level"
  alter vstart dc = $start_value
  tran 10n 20u 0 20n
  let common = (v(zp) + v(zn)) / 2
  let final = common[length(common) - 1]
  let miss = abs(final - $target)
  echo "start at $start_value V: Z common mode ends at $&final V"
  if miss > $worst
    set worst = "$&miss"
  end
  let next = $level + 1
  set level = "$&next"
end
echo "vcm_error = $worst"
.endc
.end
