* ngspice strips " $" to the end of a line as a comment in an included file, so every
* substitution below is written as "$x", ($x) or name=$x.

.control
set num_threads=1

* NOMINAL CURRENT
set trim_nominal_text = "x$&trim_nominal"
strcmp trim_flag "$trim_nominal_text" x
if ($trim_flag = 0)
  echo "Error: trim search needs .csparam trim_nominal in the deck"
  quit 1
end
set trim_ok = 0
if (trim_nominal > 0)
  set trim_ok = 1
end
if ($trim_ok = 0)
  echo "Error: trim_nominal is not a positive current"
  quit 1
end
set trim_inom = "$&trim_nominal"

* SEARCH
* Steps 100 and 115 read codes 0 and 15, 8 to 1 decide the bits, 200 and 201 read c and c + 1.
set trim_code = 0
foreach trim_step 100 115 8 4 2 1 200 201

  * code to read
  set trim_read = 1
  if ($trim_step = 100)
    set trim_ct = 0
  end
  if ($trim_step = 115)
    set trim_ct = 15
  end
  if ($trim_step < 16)
    let trim_t = ($trim_code) + ($trim_step)
    set trim_ct = "$&trim_t"
  end
  if ($trim_step = 200)
    set trim_ct = "$trim_code"
  end
  if ($trim_step = 201)
    let trim_t = ($trim_code) + 1
    set trim_ct = "$&trim_t"
    if ($trim_ct > 15)
      set trim_read = 0
    end
  end

  if ($trim_read = 1)

    * reading at 27 C and 1.2 V
    alterparam code=$trim_ct
    alterparam trimming=1
    reset
    option temp=27
    destroy all
    op

    * A failed op leaves only the const plot, because destroy all removed the old results.
    strcmp trim_flag "$curplot" const
    if ($trim_flag = 0)
      echo "Error: trim reading at code $trim_ct failed"
      quit 1
    end
    let trim_i = -i(vccpa)
    let trim_vdd = v(vdd)
    let trim_vcc = v(vcc_pa)
    echo "trim reading code $trim_ct temp $temp vdd $&trim_vdd vcc_pa $&trim_vcc current $&trim_i"

    * condition and range
    set trim_ok = 0
    if (abs($temp - 27) <= 0.01) & (abs(trim_vdd - 1.2) <= 1e-3) & (abs(trim_vcc - 1.2) <= 1e-3)
      set trim_ok = 1
    end
    if ($trim_ok = 0)
      echo "Error: trim reading at code $trim_ct was not taken at 27 C with vdd and vcc_pa at 1.2 V"
      quit 1
    end
    set trim_ok = 0
    if (trim_i >= 0.5 * ($trim_inom)) & (trim_i <= 1.7 * ($trim_inom))
      set trim_ok = 1
    end
    if ($trim_ok = 0)
      echo "Error: trim reading at code $trim_ct is outside 50% to 170% of nominal"
      quit 1
    end

    * decisions
    if ($trim_step = 100)
      set trim_low = "$&trim_i"
    end
    if ($trim_step = 115)
      set trim_ok = 0
      if (($trim_low) < ($trim_inom)) & (trim_i > ($trim_inom))
        set trim_ok = 1
      end
      if ($trim_ok = 0)
        echo "Error: codes 0 and 15 do not bracket the nominal current"
        quit 1
      end
    end
    if ($trim_step < 16)
      if (trim_i <= ($trim_inom))
        set trim_code = "$trim_ct"
      end
    end
    if ($trim_step = 200)
      set trim_best = "$&trim_i"
    end
    if ($trim_step = 201)
      if (abs(trim_i - ($trim_inom)) < abs(($trim_best) - ($trim_inom)))
        set trim_code = "$trim_ct"
        set trim_best = "$&trim_i"
      end
    end
  end
end

* RESULT
let trim_residual = 100 * (($trim_best) - ($trim_inom)) / ($trim_inom)
echo "trim result code $trim_code residual $&trim_residual %"
alterparam code=$trim_code
alterparam trimming=0
reset
echo "trim_code = $trim_code"
.endc
