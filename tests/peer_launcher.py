# Tests of the CharLib launcher

import os
import sys
import unittest
from types import SimpleNamespace

import numpy
from PySpice.Probe.WaveForm import WaveForm
from PySpice.Unit import u_V

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'peer'))
import run_charlib
from charlib.characterizer.functions import Function, registered_functions


def simulator(lines, names=('prop_in_out', 'trans_out')):
    measures = [SimpleNamespace(parameters=['TRAN', name, 'trig v(vin) val=0.9']) for name in names]
    return SimpleNamespace(_measures=measures, _ngspice_shared=SimpleNamespace(_stdout=lines),
                           circuit=SimpleNamespace(title='test_delay'))


class Measures(unittest.TestCase):

    def test_values(self):
        lines = ['Measurements for Transient Analysis',
                 'prop_in_out         =  2.220983e-11 targ=  7.983638e-11 trig=  5.762655e-11',
                 'trans_out           =  -1.5e-11 targ=  8.793087e-11 trig=  7.295674e-11']
        self.assertEqual(run_charlib.measures(simulator(lines)), {'prop_in_out': 2.220983e-11, 'trans_out': -1.5e-11})

    def test_failed_measure_is_missing(self):
        lines = ['prop_in_out = failed', 'trans_out = 1.0e-11']
        self.assertEqual(run_charlib.measures(simulator(lines)), {'trans_out': 1.0e-11})

    def test_other_lines_are_not_measures(self):
        lines = ['vin = 0', 'Doing analysis at TEMP = 25.000000 and TNOM = 25.000000']
        self.assertEqual(run_charlib.measures(simulator(lines)), {})

    def test_missing_measure_fails_when_read(self):
        result = run_charlib.Result({}, {'trans_out': 1.0e-11})
        with self.assertRaises(KeyError):
            result['prop_in_out']

    def test_vectors_keep_their_unit(self):
        result = run_charlib.Result({'vin': (numpy.array([0.0, 0.9, 1.8]), (1 @ u_V).prefixed_unit)}, {})
        self.assertEqual(list(numpy.array(result.vin)), [0.0, 0.9, 1.8])
        self.assertEqual(str(result.vin.prefixed_unit), str((1 @ u_V).prefixed_unit))
        with self.assertRaises(AttributeError):
            result.vout


class Child(unittest.TestCase):

    def setUp(self):
        self.saved = run_charlib.shared_run

    def tearDown(self):
        run_charlib.shared_run = self.saved

    def test_result_crosses_from_the_child(self):
        vout = WaveForm('vout', (1 @ u_V).prefixed_unit, (2,))
        vout[...] = numpy.ones(2)
        analysis = SimpleNamespace(nodes={'vout': vout}, branches={})

        def fake_run(simulator, method, *args, **kwargs):
            simulator._ngspice_shared._stdout.append('prop_in_out = 3.5e-11')
            return analysis

        run_charlib.shared_run = fake_run
        result = run_charlib.run_in_child(simulator([]), 'transient')
        self.assertEqual(result['prop_in_out'], 3.5e-11)
        self.assertEqual(list(numpy.array(result.vout)), [1.0, 1.0])

    def test_failure_in_the_child_fails(self):
        def fake_run(simulator, method, *args, **kwargs):
            raise ValueError('no convergence')

        run_charlib.shared_run = fake_run
        with self.assertRaisesRegex(RuntimeError, 'test_delay: no convergence'):
            run_charlib.run_in_child(simulator([]), 'transient')

    def test_crash_in_the_child_fails(self):
        def fake_run(simulator, method, *args, **kwargs):
            os._exit(3)

        run_charlib.shared_run = fake_run
        with self.assertRaisesRegex(RuntimeError, 'test_delay: the simulation ended with status'):
            run_charlib.run_in_child(simulator([]), 'transient')


class Operands(unittest.TestCase):

    def test_sorted(self):
        self.assertEqual(Function('!((B1)|(A2&A1))').operands, ['A1', 'A2', 'B1'])

    def test_aoi21_vectors_sensitise(self):
        function = Function('!((A1&A2)|B1)')
        self.assertEqual(function, registered_functions['AOI21'])
        for vector in registered_functions['AOI21'].test_vectors:
            state = dict(zip([*function.operands, 'Y'], vector))
            switching = [name for name in ('A1', 'A2', 'B1') if len(state[name]) == 2]
            self.assertEqual(len(switching), 1)
            before = {name: int(value[0]) for name, value in state.items() if name != 'Y'}
            after = {name: int(value[-1]) for name, value in state.items() if name != 'Y'}
            self.assertEqual(function.eval(**before), int(state['Y'][0]), vector)
            self.assertEqual(function.eval(**after), int(state['Y'][-1]), vector)


if __name__ == '__main__':
    unittest.main(verbosity=2)
