STAGES = ("rcv1", "rcv2", "pass")
