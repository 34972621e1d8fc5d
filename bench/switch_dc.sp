Switch cell DC sweeps
* corner.spice holds the kit's models for the corner and the extracted switch cell
.include corner.spice
.option num_threads=1 abstol=1e-16

xsw in out a b 0 xc_switch
vin in 0 0
vout out 0 0
va a 0 0
vb b 0 0

.control
set noaskquit
* Sweep M1 (a to in, gate b): in at 0, out follows a so that M3 carries nothing
foreach vds 0.05 0.1 0.15 0.2 0.25 0.3
  alter vin dc = 0
  alter va dc = $vds
  alter vout dc = $vds
  dc vb 0 0.45 0.01
  let id = -i(va)
  let vgs = v(b)
  let k = 0
  while k < length(id)
    let vgs_k = vgs[k]
    let id_k = id[k]
    echo "nmos $&vgs_k $vds $&id_k"
    let k = k + 1
  end
end
* Sweep M3 (a to out, gate b): out at 0.5 V, in follows a so that M1 carries nothing
foreach vds 0.05 0.1 0.15 0.2 0.25 0.3
  let va_level = 0.5 - $vds
  alter vout dc = 0.5
  alter va dc = $&va_level
  alter vin dc = $&va_level
  dc vb 0.05 0.5 0.01
  let id = i(va)
  let vsg = 0.5 - v(b)
  let k = 0
  while k < length(id)
    let vsg_k = vsg[k]
    let id_k = id[k]
    echo "pmos $&vsg_k $vds $&id_k"
    let k = k + 1
  end
end
.endc
.end
