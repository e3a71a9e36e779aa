* vcbuf_offset: the worst offset of the six control buffers, from the op alone (the mismatch row's
* samples; the loop margin, |Zout| and the settling from the supply ramp are benches/vcbuf.sp's,
* at the corners)

* the bias cell's schematic, for a configuration that does not list it; where bias is a listed
* cell, signoff drops this copy
.include $ROOT/build/cells/bias.spice
.include $ROOT/benches/vcbuf_fixture.inc

.control
op
* the bias cell must be in its on state: its unit sink and source gates away from the rails
let vnb = v(nb)
let vpb = v(vdd) - v(pb)
echo "bias: nb $&vnb V, vdd - pb $&vpb V"
if (vnb lt 0.5) or (vpb lt 0.5)
  set bad
  echo "bias cell off in the operating point"
end
let offset_mv = 0
foreach c lo mid hi
  foreach n 1 2
    let dp = 1000 * abs(v(op$c$n) - v(inp$c))
    let dn = 1000 * abs(v(on$c$n) - v(inn$c))
    echo "$c$n: offset $&dp mV (vcbufp), $&dn mV (vcbufn)"
    if dp gt offset_mv
      let offset_mv = dp
    end
    if dn gt offset_mv
      let offset_mv = dn
    end
  end
end
if $?bad
  echo "no figure: the operating point is wrong"
else
  set offv = "$&offset_mv"
  echo "offset_mv = $offv"
end
.endc
.end
