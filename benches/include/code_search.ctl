* Target-current crossing by a DC search of the code: each code bridge is forced to
* the code by its output levels, and the replica is judged at the comparator's
* inputs, with no comparator. The taps of the replica string rise with the code, so
* the replica current does too, and the weak codes (replica under its target) lie
* below the strong ones: five operating points halve the range from the top bit down
* to the highest weak code, and two more confirm that code weak and the next one
* strong. It needs supply, and leaves crossing and checks (2 when both confirmations
* held) in the plot it starts from, and the code bridges on code, the crossing's code
* or 0 where the crossing lies below the range.
set home = $curplot
let found = 0
let order = 4
let trial = 0
let weak = 0
let checks = 0
let step = 0
while step < 7
  if step < 5
    let trial = found + 2^order
  end
  if step eq 5
    let trial = found
  end
  if step eq 6
    let trial = found + 1
  end
  if trial < 32
    let code = trial
    .include force_code.ctl
    op
    if v(xdut.rd) gt v(xdut.vrd)
      set replica_weak = 1
    else
      set replica_weak = 0
    end
    destroy
    setplot $home
    let weak = $replica_weak
    if step < 5
      if weak
        let found = trial
      end
    end
    if step eq 5
      if weak
        let checks = checks + 1
      end
    end
    if step eq 6
      if weak eq 0
        let checks = checks + 1
      end
    end
  else
    let checks = checks + 1
  end
  if step < 5
    let order = order - 1
  end
  let step = step + 1
end
* Code 0 strong as well: no code is weak, and the crossing lies below the range.
let crossing = found
if found eq 0
  if checks < 2
    let crossing = -1
    let checks = checks + 1
  end
end
let code = crossing * (crossing ge 0)
.include force_code.ctl
