Charge pump forward-biases its own well
=======================================

The first negative rail never went below VSSA. Its NMOS switches were gated from VSSA with their p-well on the
flying node, which forward-biased the VNEG junction every cycle.

The second pump uses cross-coupled switches with their bodies on VNEG. It reaches about -0.5 V on its own bench
but does not hold the rail under the follower in the converter, so the follower sinks into VSSA for now.
