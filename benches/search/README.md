# Search bench

## 1. Design

The search bench closes the band-search loop in Icarus. The real-number VCO model (`model/lo_vco.sv`) drives div16 into `lo_search`, and the logic's code drives the model's bank. `search_top.sv` holds the two and the path between them: a clock gate that stops div16 while count_en is low, as the TSPC divider's enable does, and a selector that can replace div16 with a stuck level or with every second edge. `tb_search.sv` drives en, a 40 MHz ref_clk whose first rising edge is at 6.1 ns, and vtune as a real. Every run starts from a power-up, with en unknown and then low, so the logic resets through its own asynchronous input.

A second copy of the model, the probe, answers f(code, vtune) for the case planner. The planner uses it to solve vtune so that a trial code gives a chosen number of counts, so no plan depends on the code that the logic drives.

## 2. Expected outcome

The windows open at the 13th, 19th and 25th rising reference edge after en and last 100 ns. The bench integrates the model's f_vco over each window, and the VCO cycles over 16 allow the two counts on either side. The bench's own count of the div16 rises that reach the logic only chooses between those two, and a count outside them fails the case. The counting rule is then applied to each step in turn, as listed below.

| Count in a window | Outcome |
|---|---|
| below 26 or above 37 | fail at the end of that step, done stays low |
| 26 to 30 | bit cleared |
| 31 to 37 | bit kept |

A search that lands must raise done once, at the 30th reference edge and within 825 ns of en, with fail low. A failing step must raise fail at its pass edge (the 18th, 24th or 30th). In both cases count_en must fall after the last window. Any unknown bit on code, done or fail fails the check that reads it.

Planned cases give every step a whole number of VCO cycles over 16, so the count does not depend on where the edges fall. A div16 rise within 1 ps of a window edge would race the logic's window register, so each case also checks that none came that close.

## 3. Tanks

The bench carries its own parameter files for the model. The table below gives the three tanks. Each has constant pair and varactor C-V curves over the swing, so the first-harmonic capacitance equals the table value, and a varactor linear in vtune from 0.0 to 1.2 V. The planner solves vtune over that whole span, which is a little wider than the control range of 0.1 to 1.0 V.

| File | c_fixed | Varactor at 0.0 / 1.2 V | Code 000 over vtune | Landing at vsearch |
|---|---|---|---|---|
| tests/cases/search_typical.txt | 589 fF | 80 / 400 fF | 5.55 to 4.70 GHz | mid-bank |
| tests/cases/search_slow.txt | 920 fF | 80 / 505 fF | 4.68 to 4.00 GHz | code 000 |
| tests/cases/search_fast.txt | 239 fF | 80 / 596 fF | 7.35 to 5.06 GHz | code 111 |

The bank bits are 28, 56 and 112 fF in every tank. The slow and fast tanks lie well outside the process spread, because they must reach 25 and 38 counts at every trial code.

## 4. Cases

`tests/cases/search_runs.txt` lists one run for each tank with its case groups. The groups are listed in the table below.

| Group | Tank | Cases |
|---|---|---|
| edge | typical | exactly 30 and exactly 31 counts at each of the three steps |
| limit_low | slow | exactly 25 and exactly 26 counts at each step |
| limit_high | fast | exactly 37 and exactly 38 counts at each step |
| bank | typical | each of the eight codes as the answer, vtune set again before each window |
| sweep | typical | vtune held from 0.10 to 1.00 V in 0.15 V steps |
| band_low, band_high | slow, fast | vtune at vsearch, landing on code 000 and code 111 |
| dead | typical | div16 stuck low or high from en, or from the window of step 1 or step 2 |
| chain | typical | every second div16 edge passed, from en or from step 1 |
| enable | typical | en low for 3 to 200 ns in the wait, in a window, in a pass cycle and after done |
| drift | typical | vtune ramped across the keep threshold during one window, both ways, and ramped from 0.1 to 1.0 V through a whole search |

## 5. Running

The bench is run by `make -s search` from the project root, through `benches/search/search.mk`. `run_search.sh` runs each tank, prints each failed check and one summary line for each run, and ends with the figure `failures = N` (search.failures), the sum over the runs. A run that does not compile, whose model stops on its parameter file, that names an unknown group or that ends without its own figure as the last line of its log makes the script exit non-zero without a figure. `make test-search-inputs` shows this for a garbled parameter file (`tests/cases/search_garbled.txt`), a missing one, an unknown group, a short line and an empty runs list.

`tests/faults/keep_threshold.patch` sets the keep threshold of `rtl/lo_search.sv` to 30 counts. The bench must then print a figure above zero and exit 0.

## 6. Results

The figures below were measured with the model as it stood in the model worktree and the logic of this branch. One run of the bench took 13.8 s of CPU time, about 4 s of it the set-up of the two model copies in each of the three runs.

| Run | Checks | Failed | Failed with keep_threshold.patch |
|---|---|---|---|
| typical | 356 | 0 | 17 |
| slow | 70 | 0 | 0 |
| fast | 70 | 0 | 7 |
| failures | | 0 | 24 |
