bgr_startup sense margin, kick and power-down
.options reltol=1e-5 vntol=1e-8 abstol=1e-12

* Supply each copy through its own source
vsupply vdd 0 {vdd}
vsupply_run vdd_run 0 {vdd}
vsupply_pd vdd_pd 0 {vdd}

* Enable through 1 kOhm with a 10 ns edge
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pd_src pd 1k

* Stand in for a core that has not started
rvg_up vdd vg 2meg
cvg vg 0 1p
rvcp_up vdd vcp 2meg
cvcp vcp 0 1p
xdut vdd 0 vg vcp pd pd_b o1 nb bgr_startup
ro1 o1 0 100meg
* nb loaded as in the core: MNB's diode on 2 uA and the gates of MNSA, MNSB and MNV
vsupply_nb vdd_nb 0 {vdd}
inb vdd_nb nb 2u
xnb nb nb 0 0 sg13_hv_nmos w=10u l=50u ng=1 m=1
xnsa vdd nb 0 0 sg13_hv_nmos w=10u l=50u ng=1 m=1
xnsb vdd nb 0 0 sg13_hv_nmos w=10u l=50u ng=1 m=1
xnv vdd nb 0 0 sg13_hv_nmos w=5u l=50u ng=1 m=1
cpd_b pd_b 0 20f

* Bias vg of a running core from a unit diode on a PTAT sink
xbias vg_run vg_run vdd_run vdd_run sg13_hv_pmos w=24u l=6u ng=1 m=1
bbias vg_run 0 i=5u*(temper+273.15)/300.15
vvcp_run vcp_run 0 {vdd-1.45}
venable en_src 0 0
renable en_src enable 1k
xrun vdd_run 0 vg_run vcp_run enable pd_b_run o1_run nb_run bgr_startup
ro1_run o1_run 0 100meg
inb_run vdd_nb nb_run 2u
xnb_run nb_run nb_run 0 0 sg13_hv_nmos w=10u l=50u ng=1 m=1
cpd_b_run pd_b_run 0 20f

* Power down with vg and vcp at vdd
vdisable dis_src 0 {vdd}
rdisable dis_src disable 1k
xpd vdd_pd 0 vdd_pd vdd_pd disable pd_b_pd o1_pd nb_pd bgr_startup
ro1_pd o1_pd 0 100meg
xnb_pd nb_pd nb_pd 0 0 sg13_hv_nmos w=10u l=50u ng=1 m=1
cpd_b_pd pd_b_pd 0 20f

.control
set num_threads=1
save all @n.xbias.nsg13_hv_pmos[ids] @n.xrun.xmns.nsg13_hv_nmos[ids] @n.xrun.xmw2.nsg13_hv_pmos[ids]

echo startup: operating point of the running and powered-down copies
op
let s_run_v = v(xrun.s)
let k_run_v = v(xrun.k)
let ratio = @n.xrun.xmns.nsg13_hv_nmos[ids] / abs(@n.xbias.nsg13_hv_pmos[ids])
let idd_run_ua = -i(vsupply_run) * 1e6
let idd_pd_na = -i(vsupply_pd) * 1e9
print s_run_v k_run_v ratio idd_run_ua idd_pd_na

echo startup: transient from the enable edge
option method=gear reltol=1e-4
tran 1n 20u 0 20n
meas tran k_max_v max v(xdut.k) from=1.01u to=20u
meas tran vg_min_v min v(vg) from=1.01u to=20u
meas tran vcp_min_v min v(vcp) from=1.01u to=20u
meas tran nb_max_v max v(nb) from=1.01u to=20u

* Sweep the running copy over the temperature and supply crossings
* The ratio is the sink through MNS over the unit current that MS would carry.
echo startup: running copy at -40 C and 125 C, 3.0 V and 3.6 V
foreach celsius -40 125
  set ttag = p125
  if $celsius < 0
    set ttag = m40
  end
  foreach supply 3.0 3.6
    set vtag = vdd36
    if $supply < 3.3
      set vtag = vdd30
    end
    option temp=$celsius
    alter vsupply_run dc=$supply
    let cascode = $supply - 1.45
    alter vvcp_run dc=$&cascode
    op
    let isensed = abs(@n.xbias.nsg13_hv_pmos[ids])
    let headroom = $supply - v(xrun.s)
    let kick = v(xrun.k)
    let sink = @n.xrun.xmns.nsg13_hv_nmos[ids] / isensed
    let leak = abs(@n.xrun.xmw2.nsg13_hv_pmos[ids]) / isensed
    echo "headroom_{$ttag}_{$vtag}_v = $&headroom"
    echo "k_{$ttag}_{$vtag}_v = $&kick"
    echo "ratio_{$ttag}_{$vtag} = $&sink"
    echo "leak_ratio_{$ttag}_{$vtag} = $&leak"
  end
end
.endc
.end
