"""Bench glue for apasync: code sequences, stimulus writer and post scripts."""
