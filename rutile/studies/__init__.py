"""Studies: benches that the specification rows read"""
