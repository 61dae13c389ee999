# broken.drc  a deck that stops on its first line, input of tests/test_arrangement.py
raise 'this deck stops here'
