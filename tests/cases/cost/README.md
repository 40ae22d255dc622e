The logs, decks and configuration below this folder were written by hand in the form of a sign-off run folder, with round processor times, as the known answers of tests/test_cost.py.
