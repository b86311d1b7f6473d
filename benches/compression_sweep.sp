* lufbalun compression levels of one mode, each from the DC block's steady state

* The calling deck sets mode, levels and rfin_start (RFIN's operating point
* in the mode) before it includes this file. For each level the DC block's
* start is stepped by the secant rule on its mean current in the 4 to 9 ns
* window, from the last level's end; the first step assumes 100 ohm. After
* 8 runs the last one is kept, and the post script judges its mean current.
.control
alter von dc = 1
set vtry = $rfin_start
set index = 0
foreach dbm $levels
  let emf = sqrt(0.4*10^($dbm/10))
  alter vlevel dc = $&emf
  let index = $index + 1
  set index = "$&index"
  set first = 1
  repeat 8
    alter vhold dc = $vtry
    tran 25p 9n 4n 40p
    linearize v(OUTP) v(OUTN) v(RFIN) v(EMF) i(v.xport.vprobe)
    let v_out = v(OUTP) - v(OUTN)
    let v_in = v(RFIN)
    let v_emf = v(EMF)
    let i_block = i(v.xport.vprobe)
    wrdata compression_{$mode}_{$index}.dat v_out v_in v_emf i_block
    let last = length(i_block) - 2
    let mean_block = mean(i_block[0,last])
    echo "compression $mode $dbm dBm: DC block start $vtry V, mean current $&mean_block A"
    if abs(mean_block) < $&block_tol
      destroy all
      break
    end
    if $first = 1
      let next = $vtry - 100*mean_block
    else
      let next = $vtry - mean_block*($vtry - $vlast)/(mean_block - $mean_last)
    end
    set first = 0
    set vlast = $vtry
    set mean_last = "$&mean_block"
    set vtry = "$&next"
    destroy all
  end
end
alter von dc = 0
.endc
