# TAP: well and substrate ties, nothing to size
cell TAP
topology tap
devices {}
