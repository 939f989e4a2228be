* ferix_core port capacitance balance of each differential pair at its operating point

* supply, bases and collectors
vvdd vdd 0 {vdd}
vvss vss 0 0
vbp bp 0 0.9
vbn bn 0 0.9
vcp cp 0 {vdd}
vcn cn 0 {vdd}

* 2 mA a side out of the emitters, which are AC grounds as behind Le
iep ep 0 2m
ien en 0 2m
cep ep 0 1n
cen en 0 1n

* quad gates at the replica level, IF and centre tap at the common mode
vgp gp 0 0.45
vgn gn 0 0.45
vvgq vgq 0 0.45
vifp ifp 0 {0.375*vdd}
vifn ifn 0 {0.375*vdd}
vct ct 0 {0.375*vdd}

* folding mirror from its 25 uA sink, IF sinks from a replica at 250 uA
ifold ib_fold 0 25u
ireplica vdd vcmfb 250u
xreplica vcmfb vcmfb 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

xcore vdd vss bp bn ep en cp cn gp gn vgq ib_fold ifp ifn ct vcmfb ferix_core

.control
set num_threads=1

* one port driven at a time, every other port held
foreach port cp cn gp gn
  alter v$port acmag = 1
  ac lin 1 24g 24g
  let farads = imag(-i(v$port)) / (2 * pi * 24e9)
  set {$port}_farads = "$&farads"
  alter v$port acmag = 0
end
foreach port ifp ifn
  alter v$port acmag = 1
  ac lin 1 1g 1g
  let farads = imag(-i(v$port)) / (2 * pi * 1e9)
  set {$port}_farads = "$&farads"
  alter v$port acmag = 0
end

let cp_ff = 1e15 * $cp_farads
let cn_ff = 1e15 * $cn_farads
let gp_ff = 1e15 * $gp_farads
let gn_ff = 1e15 * $gn_farads
let ifp_ff = 1e15 * $ifp_farads
let ifn_ff = 1e15 * $ifn_farads
print cp_ff cn_ff gp_ff gn_ff ifp_ff ifn_ff

* a capacitance that is not positive means the wrong port or a dead bias
if cp_ff <= 0 | cn_ff <= 0 | gp_ff <= 0 | gn_ff <= 0 | ifp_ff <= 0 | ifn_ff <= 0
  echo "core_balance: a port capacitance is not positive"
  quit 1
end
let collector_pct = 200 * abs(cp_ff - cn_ff) / (cp_ff + cn_ff)
let gate_pct = 200 * abs(gp_ff - gn_ff) / (gp_ff + gn_ff)
let if_pct = 200 * abs(ifp_ff - ifn_ff) / (ifp_ff + ifn_ff)
print collector_pct gate_pct if_pct
let cap_imbalance_pct = collector_pct
if gate_pct > cap_imbalance_pct
  let cap_imbalance_pct = gate_pct
end
if if_pct > cap_imbalance_pct
  let cap_imbalance_pct = if_pct
end
print cap_imbalance_pct
.endc
.end
