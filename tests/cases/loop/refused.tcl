# the generator refuses a up inside the range; it is recorded as a
# rejection and a down is kept
groups {a {least 0.5 most 4}}
start {a 1}
power 1
iter 1
default {dq 100 energy 40}
figures {
    {a 1.25} {defect "no channel track for net X"}
    {a 0.8}  {dq 95 energy 40}
}
