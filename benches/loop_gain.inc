* Loop gain of each break that the including deck lists, by Middlebrook's double injection
* The deck sets loops (names) and amps (the amplifier side of each break). Each loop has a voltage source
* vinj_LOOP with its minus end on the amplifier side and its plus end on the driven node, and a current source
* iinj_LOOP into the amplifier side, both at ac 0. Voltage injection alone overstates the loop gain wherever the
* amplifier's output impedance is not small against its load, so the current run completes it:
* T = (Tv*Ti - 1)/(Tv + Ti + 2).
.control
set k = 1
foreach loop $loops
  set amp = $amps[$k]

  * VOLTAGE INJECTION
  alter @vinj_{$loop}[acmag] = 1
  ac dec 200 10 3g
  alter @vinj_{$loop}[acmag] = 0
  let voltage_gain = -v($amp)/(v($amp) + 1)
  set voltage_plot = $curplot

  * CURRENT INJECTION
  alter @iinj_{$loop}[acmag] = 1
  ac dec 200 10 3g
  alter @iinj_{$loop}[acmag] = 0
  let forward = -i(vinj_{$loop})
  let current_gain = (1 - forward)/forward

  * PHASE MARGIN
  let tv = {$voltage_plot}.voltage_gain
  let loop_gain = (tv*current_gain - 1)/(tv + current_gain + 2)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  meas ac ugf_{$loop} when loop_db=0 fall=1
  meas ac phase_{$loop} find loop_deg at=ugf_{$loop}
  let pm_{$loop}_deg = 180 + phase_{$loop}
  print pm_{$loop}_deg

  let next = $k + 1
  set k = "$&next"
end
.endc
