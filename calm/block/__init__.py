"""Proving block"""
