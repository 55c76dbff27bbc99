# CharLib launcher for the peer run

# PySpice 1.5, the version that the package registry serves, neither returns
# the results of .meas lines from its shared ngspice backend nor frees a
# circuit's models, and ngspice 45 loads sky130.lib.spice more slowly with each
# circuit that a process has held. So every analysis runs in a child forked from
# a process that has loaded none, and the child reads the measures from
# ngspice's output. CharLib 1.0.0 also takes a function's operands in the
# order of a Python set, which changes from run to run, and pairs them with
# test vectors written for a, b, c, so an AOI21 arc could be run at a state
# that does not sensitise it. The operands are sorted here, which pairs A1, A2
# and B1 with a, b and c. CharLib's decks, steps and measures are left as it
# writes them.

import os
import pickle
import re
import sys

import numpy
from PySpice.Probe.WaveForm import WaveForm
from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator
from charlib.characterizer.run import main
from charlib.characterizer.functions import Function

MEASURE = re.compile(r'^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)')
shared_run = NgSpiceSharedCircuitSimulator._run


class Result:
    """Vectors and measures of one analysis"""

    def __init__(self, vectors, measures):
        self._vectors = {}
        for name, (values, unit) in vectors.items():
            waveform = WaveForm(name, unit, values.shape, dtype=values.dtype)
            waveform[...] = values
            self._vectors[name] = waveform
        self._measures = measures

    def __getattr__(self, name):
        try:
            return self.__dict__['_vectors'][name]
        except KeyError:
            raise AttributeError(name) from None

    def __getitem__(self, name):
        return self._measures[name.lower()]


def measures(simulator):
    names = {measure.parameters[1].lower() for measure in simulator._measures}
    found = {}
    for line in simulator._ngspice_shared._stdout:
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def simulate(simulator, analysis_method, args, kwargs):
    analysis = shared_run(simulator, analysis_method, *args, **kwargs)
    waveforms = {**analysis.nodes, **analysis.branches}
    for abscissa in ('time', 'frequency'):
        if hasattr(analysis, abscissa):
            waveforms[abscissa] = getattr(analysis, abscissa)
    vectors = {name: (numpy.array(waveform), waveform.prefixed_unit) for name, waveform in waveforms.items()}
    return vectors, measures(simulator)


def run_in_child(self, analysis_method, *args, **kwargs):
    reader, writer = os.pipe()
    child = os.fork()
    if child == 0:
        os.close(reader)
        status = 0
        try:
            data = pickle.dumps(simulate(self, analysis_method, args, kwargs))
        except BaseException as error:
            data = pickle.dumps(RuntimeError(f'{self.circuit.title}: {error}'))
            status = 1
        with os.fdopen(writer, 'wb') as channel:
            channel.write(data)
        os._exit(status)

    # Read the child's answer before waiting, so a full pipe cannot stall it
    os.close(writer)
    with os.fdopen(reader, 'rb') as channel:
        data = channel.read()
    _, status = os.waitpid(child, 0)
    if not data:
        raise RuntimeError(f'{self.circuit.title}: the simulation ended with status {status} and no result')
    answer = pickle.loads(data)
    if isinstance(answer, BaseException):
        raise answer
    return Result(*answer)


NgSpiceSharedCircuitSimulator._run = run_in_child
Function.operands = property(lambda self: sorted(set(re.findall(r'(\w+)', self.expression))))

if __name__ == '__main__':
    sys.exit(main())
