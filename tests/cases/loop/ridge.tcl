# every single-group move from the start loses, and along the family the
# output stage follows the input stage as W2 = (48 W1 / 5)^1/2; the member
# at 1.25 is worse than both neighbours and the one at 3.8147 is the best
groups {input {least 1 most 4} output {least 1.5492 most 9.2952} gate {least 1 most 6}}
start {input 1 output 3.0984 gate 2}
power 1
iter 12
default {dq 110 energy 40}
family {
    input input
    follow {output 0.5}
    members {
        {input 1      output 3.0984 gate 2}
        {input 1.25   output 3.4641 gate 2}
        {input 1.5625 output 3.8730 gate 2}
        {input 1.9531 output 4.3301 gate 2}
        {input 2.4414 output 4.8412 gate 2}
        {input 3.0518 output 5.4127 gate 2}
        {input 3.8147 output 6.0516 gate 2}
        {input 4      output 6.1968 gate 2}
    }
}
figures {
    {input 1      output 3.0984 gate 2} {dq 100 energy 40}
    {input 1.25   output 3.4641 gate 2} {dq 120 energy 40}
    {input 1.5625 output 3.8730 gate 2} {dq 95 energy 40}
    {input 1.9531 output 4.3301 gate 2} {dq 85 energy 40}
    {input 2.4414 output 4.8412 gate 2} {dq 75 energy 40}
    {input 3.0518 output 5.4127 gate 2} {dq 68 energy 40}
    {input 3.8147 output 6.0516 gate 2} {dq 66 energy 40}
    {input 4      output 6.1968 gate 2} {dq 67 energy 40}
}
