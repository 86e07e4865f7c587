"""kakrx receiver lane: model, bench generators and measurements."""
