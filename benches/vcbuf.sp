* vcbuf: loop phase margin, output impedance, offset and current of vcbufp and vcbufn on eres loads

* the bias cell's schematic, for a configuration that does not list it (signoff/vcbuf.toml, where
* bias has no layout); where bias is a listed cell, signoff drops this copy
.include $ROOT/build/cells/bias.spice
.include $ROOT/benches/vcbuf_fixture.inc

.control
* from the supply ramp, every output must settle onto its tap: within 5 mV by 4.5 us at slow
* (the ramp ends at 5 us; plain ngspice, 2026-12-25), so 12 us leaves 7 us after the ramp
tran 20n 12u
foreach c lo mid hi
  foreach n 1 2
    let startp = abs(v(op$c$n) - v(inp$c))
    let startn = abs(v(on$c$n) - v(inn$c))
    if startp[length(startp) - 1] > 0.01
      set bad
      echo "not settled: vcbufp $c$n"
    end
    if startn[length(startn) - 1] > 0.01
      set bad
      echo "not settled: vcbufn $c$n"
    end
  end
end

* operating point: offset, own current, device margins
op
* the bias cell must be in its on state: its unit sink and source gates away from the rails
let vnb = v(nb)
let vpb = v(vdd) - v(pb)
echo "bias: nb $&vnb V, vdd - pb $&vpb V"
if vnb < 0.5
  set bad
  echo "bias cell off in the operating point"
end
if vpb < 0.5
  set bad
  echo "bias cell off in the operating point"
end
let offset_mv = 0
let idd_ua = 0
foreach c lo mid hi
  foreach n 1 2
    let dp = 1000 * abs(v(op$c$n) - v(inp$c))
    let dn = 1000 * abs(v(on$c$n) - v(inn$c))
    if dp > offset_mv
      let offset_mv = dp
    end
    if dn > offset_mv
      let offset_mv = dn
    end
    let ip = 1e6 * (i(vddp$c$n) - i(vmp$c$n))
    let in = 1e6 * i(vddn$c$n)
    if ip > idd_ua
      let idd_ua = ip
    end
    if in > idd_ua
      let idd_ua = in
    end
    let vp = v(op$c$n)
    let vn = v(on$c$n)
    echo "$c$n: vcp $&vp vcn $&vn, offset $&dp $&dn mV, own $&ip $&in uA"

    * least saturation margin of each buffer's devices
    let margin = 10
    let x = v(xp{$c}{$n}.tail)
    if x < margin
      let margin = x
    end
    let x = v(vdd) - v(xp{$c}{$n}.d1)
    if x < margin
      let margin = x
    end
    let x = v(xp{$c}{$n}.d1) - v(xp{$c}{$n}.tail)
    if x < margin
      let margin = x
    end
    let x = v(xp{$c}{$n}.g)
    if x < margin
      let margin = x
    end
    let x = v(xp{$c}{$n}.d2) - v(xp{$c}{$n}.g)
    if x < margin
      let margin = x
    end
    let x = v(xp{$c}{$n}.d)
    if x < margin
      let margin = x
    end
    let x = v(vdd) - v(xp{$c}{$n}.a)
    if x < margin
      let margin = x
    end
    let x = v(op$c$n) - v(xp{$c}{$n}.d)
    if x < margin
      let margin = x
    end
    echo "  vcbufp: least device margin $&margin V"
    if margin < 0.15
      set bad
    end
    let margin = 10
    let x = v(vdd) - v(xn{$c}{$n}.tail)
    if x < margin
      let margin = x
    end
    let x = v(xn{$c}{$n}.d1)
    if x < margin
      let margin = x
    end
    let x = v(xn{$c}{$n}.tail) - v(xn{$c}{$n}.d1)
    if x < margin
      let margin = x
    end
    let x = v(vdd) - v(xn{$c}{$n}.g)
    if x < margin
      let margin = x
    end
    let x = v(xn{$c}{$n}.g) - v(xn{$c}{$n}.d2)
    if x < margin
      let margin = x
    end
    let x = v(vdd) - v(xn{$c}{$n}.d)
    if x < margin
      let margin = x
    end
    let x = v(xn{$c}{$n}.a)
    if x < margin
      let margin = x
    end
    let x = v(xn{$c}{$n}.d) - v(on$c$n)
    if x < margin
      let margin = x
    end
    echo "  vcbufn: least device margin $&margin V"
    if margin < 0.15
      set bad
    end
  end
end
if offset_mv > 10
  set bad
end
set offv = "$&offset_mv"
set iddv = "$&idd_ua"

foreach c lo mid hi
  foreach n 1 2
    alter vlp$c$n acmag = 1
    alter vln$c$n acmag = 1
  end
end
* loop gain -v(out)/v(fb) of every buffer at once: the loads share only ideal agnd
ac dec 40 1k 1g
let pm_deg = 360
foreach c lo mid hi
  foreach n 1 2
    foreach side p n
      let t = -v(o$side$c$n) / v(fb$side$c$n)
      let tdb = db(t)
      let tph = 180 / pi * cph(t)
      let k = 0
      let crossings = 0
      let pm = 360
      let fcross = 0
      while k < length(tdb) - 1
        if tdb[k] > 0
          if tdb[k + 1] <= 0
            let crossings = crossings + 1
            let x = tdb[k] / (tdb[k] - tdb[k + 1])
            let pm = 180 + tph[k] + x * (tph[k + 1] - tph[k])
            let fcross = real(frequency[k])
          end
        end
        let k = k + 1
      end
      let t0 = tdb[0]
      echo "loop $side$c$n: dc gain $&t0 dB, crossings $&crossings, pm $&pm, fc $&fcross"
      if crossings <> 1
        set bad
      end
      if pm < pm_deg
        let pm_deg = pm
      end
    end
  end
end
set pmv = "$&pm_deg"

foreach c lo mid hi
  foreach n 1 2
    alter vlp$c$n acmag = 0
    alter vln$c$n acmag = 0
    alter izp$c$n acmag = 1
    alter izn$c$n acmag = 1
  end
end
* output impedance at 4 mhz, loops closed
ac lin 1 4meg 4meg
let zout_ohm = 0
let zout_deg = 0
foreach c lo mid hi
  foreach n 1 2
    foreach side p n
      let z = v(o$side$c$n)
      let zm = abs(z)
      let zp = 180 / pi * ph(z)
      echo "zout $side$c$n: $&zm ohm, $&zp deg"
      if zm > zout_ohm
        let zout_ohm = zm
      end
      if abs(zp) > abs(zout_deg)
        let zout_deg = zp
      end
    end
  end
end

set zv = "$&zout_ohm"
set zdv = "$&zout_deg"
if $?bad
  echo "operating point or loop not as assumed: no figures"
else
  echo "pm_deg = $pmv"
  echo "zout_ohm = $zv"
  echo "zout_deg = $zdv"
  echo "offset_mv = $offv"
  echo "idd_ua = $iddv"
end
.endc
.end
