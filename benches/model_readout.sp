model_readout: TIA offset and gain at mid-scale and its drift, reference-buffer offset and load

.include ../spice/tia.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_we ib_we VSS 600k

* REFERENCE THROUGH 10 KOHM
vtref tref_src 0 0.4
rtref tref_src tref 10k
xvcm tref vcm_buf ib_vcm VDD VSS vcm
vshunt vcm_buf vcm 0

* COPY CURRENT SUNK FROM THE SUMMING NODE, MID-SCALE CODE
isum sum 0 0
vtm tm 0 0
vtmb tmb 0 {vdd}
xtia sum out vcm_pin third VDD VSS VSS VSS VSS VSS tm tmb ib_tia VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0

.nodeset v(vcm_buf)=0.8 v(vcm)=0.8 v(sum)=0.8 v(out)=0.8 v(xtia.xnet.t)=0.8

.control
set num_threads=1
save v(sum) v(out) v(vcm) v(tref_src) i(vshunt)

* Each line gives the current, V(sum) - V(VCM), V(OUT) - V(VCM), V(VCM) - 2 V(TREF) and
* the shunt current that the buffer sinks.
foreach current 0 2.5e-06 5e-06
  alter isum dc = $current
  op
  let error = v(sum) - v(vcm)
  let readout = v(out) - v(vcm)
  let vcm_error = v(vcm) - 2 * v(tref_src)
  let shunt = -i(vshunt)
  echo "readout $current $&error $&readout $&vcm_error $&shunt"
end

* REFERENCE BUFFER GAIN
* Each line gives V(TREF) and V(VCM) at zero current.
alter isum dc = 0
foreach reference 0.4 0.38
  alter vtref dc = $reference
  op
  echo "vcm_point $&v(tref_src) $&v(vcm)"
end

* TIA OFFSET AT 0 AND 70 C
* Each line gives the temperature and V(sum) - V(VCM) at zero current. Run last, since the
* corner's own temperature can't be restored from here.
alter vtref dc = 0.4
foreach temperature 0 70
  option temp=$temperature
  op
  let error = v(sum) - v(vcm)
  echo "readout_temp $temperature $&error"
end
.endc
