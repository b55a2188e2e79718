.param leak=0
xlevel a b 0 level
ileak a 0 {leak}
