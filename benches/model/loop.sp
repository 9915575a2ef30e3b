Legwake loop gain at the sense node against load, Tian probe, for the timed model

.include $ROOT/top/legwake.spice

* supplies and reference
vdd vdd 0 {vdd}
vlog vddl 0 {vlogic}
vref vref_src 0 1.2
rref vref_src vref 1k
cvrefpad vref 0 1p

* enable held high from the VDDL-level driver
ven_cmd en_cmd 0 1
ben en_drv 0 v=v(vddl)*v(en_cmd)
rdrv en_drv en 100
cenpad en 0 1p

* SENSE on its own net, joined to VOUT by the probe
x1 vdd 0 vddl vref en vout sense pg legwake
cpg pg 0 1p
vprobe sense vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

* 1 uF with 10 mohm, electronic load
cout vout cesr 1u
resr cesr 0 0.01
vset set 0 0
bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)

.nodeset v(x1.xbias.nbias)=0.9 v(x1.vref_ss)=1.2 v(vout)=1.2

.control
set num_threads=1
save v(vout) v(sense) i(vprobe) v(vref)

* one operating point and both injections at each load
foreach load 0 1 5 20
  let amps = $load*1e-3
  alter vset dc = $&amps
  alter iprobe ac = 0
  alter vprobe ac = 1
  op
  let vout_now = v(vout)
  let vref_now = v(vref)
  echo "vout_{$load}ma_v = $&vout_now"
  echo "vref_{$load}ma_v = $&vref_now"
  ac dec 20 1 100meg
  wrdata tian_v_{$load}ma.dat v(vout) v(sense) i(vprobe)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1 100meg
  wrdata tian_i_{$load}ma.dat v(vout) v(sense) i(vprobe)
end
.endc
.end
